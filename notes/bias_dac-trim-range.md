# bias_dac: centring the trim range

## Cause
The nominal trim code ran from 10 (ff_hot) to 22 (ss_hot). The stage's current is a fixed multiple of
the DAC's (the mirror and the stage are matched emitters with equal ballasts), so the code moves only
with the unit current. That current was Vbe/R plus a peaking PTAT part, and both scale as 1/R. The kit's
rppd sheet runs from 234 to 286 ohm between its bcs and wcs corners, which alone moves the code by
about 8 LSB. Vbe hardly moves between the HBT corners.

## Fix
The Vbe device of the follower loop is now an lv NMOS (xmref, 32u/4u) in weak inversion. Its Vgs rises
at the slow MOS corner by about as much as rppd's sheet does, so Vgs/R stays within 1% between ss and
ff at each temperature. Vgs falls with temperature, and the peaking PTAT part, now eight output and
four input emitters so that its area draws average out, takes that back. A quarter of the reference
mirror feeds xmref and a 360 kohm resistor from vcc adds 3 uA, so there is still no zero-current state.

Over the five corners the DAC current at code 16 now spans 13% (from ss_hot to ff_hot), against 22%
before. The rest is the PTAT part, which still scales as 1/R, and it is largest at the hot corners.
The DAC's fixed part was cut from 25 to 15 units, so an LSB is 3.2% of code 16 instead of 2.4%, and
the nominal codes run from 14 to 18 (`make records/trim_nominal.txt`).

## Tried and dropped
- A zero-temperature-coefficient Vgs (xmref near 10 uA in 4u/4u, no PTAT part) gave a flat
  temperature curve, but at that density its Vgs moves about 75 mV for a doubling of its feed current,
  and the feed current moved with vcc and R, so the span over the corners stayed near 18%.
- Eight mirror emitters instead of four were tried with the 16-emitter replica (code sigma 1.6 LSB over
  20 seeds at tt). They cost 3.5 mW, which the larger replica needed more, so the mirror is back to four
  (see the notes on the Iq spread).

Note that the crossings of the kit's MOS and resistor corners (ss devices with bcs rppd, ff with wcs)
do not cancel, and the code moves further there. `make crossings` keeps those runs.
