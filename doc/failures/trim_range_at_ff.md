# Trim range short at the fast corner

## What failed

The first full sign-off run missed the row `trimmed_error` at ff. The trim search ran
down to code 0 and stopped there at 10.678 MHz, 2.28 % above 10.44 MHz. The other four
corners landed within 0.4 %.

## Cause

The load was built on a unit of 800 ohm (4.0 % of R_L at code 8). The fast corner at
1.8 V and 27 C runs at 14.03 MHz at code 8, so it needs R_L raised by a factor of 1.344,
and code 0 gave only 1.32. The switches of bits 0 to 2 also turned out weaker than the
hand estimate, because their sources sit below vdd. Bit 0 removed 718 ohm instead of
800, and bit 1 removed 1515 ohm instead of 1600.

## Fix

The unit was raised to 890 ohm (4.45 %), and each segment was recomputed from the
on-resistance that the first trim table measured (1376, 983, 607 and 141 ohm for bits 0
to 3). Code 0 now gives 1.356 times R_L(8) and code 15 gives 0.68. The unit was placed so
that ff lands near code 0 and ss near code 13, since the steps near code 13 are about
5.5 % and half a step there would otherwise exceed 2 %.

| corner | code | error after the fix | run |
|---|---|---|---|
| ff | 0 | 0.44 % | `signoff sim signoff/whirl.toml trim --corner ff`, schematic, before the wire loads were added |
| ss | 13 | 0.41 % | `signoff sim signoff/whirl.toml trim --corner ss`, schematic, before the wire loads were added |
| ff | 0 | 0.59 % | `signoff run signoff/whirl.toml`, schematic, with the wire loads |
| ss | 13 | 0.53 % | `signoff run signoff/whirl.toml`, schematic, with the wire loads |
