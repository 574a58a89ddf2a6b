# Model fast at the fast corner

## What failed

The first cut of the model bench (`signoff sim signoff/whirl.toml model --corner tt,ss,ff,sf,fs -j 5`)
met model_agreement at four corners and missed it at ff. The model gave 13.287 MHz where
the whole IP ran at 12.775 MHz, 4.0 % apart. At tt it was 1.1 % high, at ss within 0.02 %.

## Cause

The model takes k from a ring of schematic stages and scales it by the extracted core's
node capacitance. The schematic wrote each pair device as one 6 um transistor and each
tail as one 8 um transistor, while the layout draws them as two fingers of 3 um and 4 um.
The kit bins its MOS models by width, so the schematic ring and the drawn ring used
different model cards. Under its own replica loop the schematic stage held the same swing
at a different tail gate, and it switched faster. At ff the schematic ring of the model
bench ran at 13.617 MHz. A one-off deck of the extracted core alone, its tail gate held at
the loop's 0.7169 V, ran at 12.828 MHz, 6.2 % below, where the node capacitance explains
only 2.5 %.

## Fix

whirl_stage and whirl_replica now write every pair and tail device as the two fingers that
the layout draws. The schematic ring of the model bench then runs at 13.110 MHz at ff
(ring period in `model_parameters.txt` of `signoff run signoff/whirl.toml`), and the model
lands within 0.06 % of the whole IP at all five corners. `signoff run signoff/core.toml` still
passes lvs, since the extracted core has the same fingers.
