* whirl-clock bench sources: supply, reference and trim pins
.param code=8
.param supply={vdd}
.param ramp=0.5u
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* supply of the IP alone
vip vdd 0 dc {supply} pwl(0 0 {ramp} {supply})

* reference 0.4 V below vdd, through 10 kOhm
eref ref_source 0 vdd 0 1
vdrop ref_source ref_open 0.4
rref ref_open vref 10k

* trim pins from vdd or ground through 1 kOhm
etrim0 trim_source0 0 vdd 0 {bit0}
etrim1 trim_source1 0 vdd 0 {bit1}
etrim2 trim_source2 0 vdd 0 {bit2}
etrim3 trim_source3 0 vdd 0 {bit3}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k
