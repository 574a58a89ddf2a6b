# Contacts at the ends of resistor heads and tap rails

## What failed

The first DRC run flagged the mcons of the resistor heads in 44 places in the KLayout deck
(m1.4 and m1.5) and in 99 places in Magic (met1.4 and met1.5). Magic also flagged the
licons at both ends of the vss tap rail (licon.7 and li.5).

## Cause

The head helper spread its mcons over the whole li span less 0.03 um and drew met1 0.025
to 0.03 um inside the li. The last mcon of the node head then stood 0.045 um past the met1
and past the li. The tap rails placed their first and last licon 0.06 um from the end of
the tap, where Magic asks for 0.12 um of tap in one direction.

## Fix

The mcons of a head now stay 0.06 um inside the ends of its li, and its met1 covers the
whole li. The licons of a tap rail start 0.12 um from its ends, and a vertical tap keeps
the same margin at its ends.
