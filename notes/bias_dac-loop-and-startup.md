# bias_dac: follower loop and start-up benches

## Loop gain
The unit current's loop runs from the collector of xqvbe (node feed) through the follower xmfollow to
vbe and back through xqvbe. The loop bench (`benches/loop.py`, a command bench) copies the netlist
that signoff hands it, moves the follower's gate onto a new node and joins it to feed with a 0 V
source, with a 0 A current source into feed. The operating point is that of the product netlist,
which carries no probe of its own.

Two AC runs on that operating point give Middlebrook's Tv (1 V through the break) and Ti (1 A into
feed), and the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian's method). The moved terminal must be
the one that takes the loop's signal in. With the driver and load sides swapped the formula returns a
different and wrong figure. Breaking at the base of xqvbe instead of the follower's gate gave the same
gain and margin to eight digits at tt.

The method was checked on a known loop in `tests/test_loop.py` (a transconductor into R1 C1, a gain of
20, then 1 kohm into 500 pF loaded by 2 kohm, broken between two finite impedances):

| figure | by hand | loop bench method |
|---|---|---|
| low-frequency gain | 56.48 dB | 56.48 dB |
| unity-gain frequency | 473 kHz | within 1% |
| phase margin | 45.4 deg | within 0.2 deg |

With the transconductor's sign flipped, the method reads -180 deg at low frequency and a margin at or
below zero. Tv alone reads the known loop 3.5 dB high, because its load is not ideal. Flipping the sign
of either injection, either measured current or the break's orientation fails these tests.

## Loop results
Code 16, vbce loaded by the 48 ballasted emitters with their collectors at 0.75 V.

| corner | gain at 10 Hz | unity gain | phase margin |
|---|---|---|---|
| tt | 28.4 dB | 102 MHz | 91.4 deg |
| ss_hot | 26.3 dB | 65 MHz | 92.2 deg |
| ss_cold | 27.4 dB | 76 MHz | 91.9 deg |
| ff_cold | 30.7 dB | 163 MHz | 90.7 deg |
| ff_hot | 28.9 dB | 129 MHz | 91.1 deg |

The 1 pF at feed makes the loop single-pole well past its unity-gain frequency, since vbe is held
by the follower's source at about 1 kohm. The compensation was left as it is.

Returned to vbe instead of feed, the same cap gave 29.7 to 32.5 deg over the corners (unity gain 183
to 364 MHz), because the pole at feed then moves up near the one at vbe. That slip is kept as a planted
fault on the bias_loop_pm row.

## Start-up
`benches/startup.sp` ramps vcc (with vccpa) and vdd from zero with no operating point (`uic`), in
both orders, at 10 ns and 10 us. d4 follows vdd through its 500 ohm and the reference current follows
vcc. At each corner the four cases settled to the same stage current in every printed digit, and
these equal the pre-trim currents at mid code in the results table (14.07, 12.40 and 16.07 mA at tt,
ss_hot and ff_hot).

| corner | vcc first, 10 ns | vdd first, 10 ns | vcc first, 10 us | vdd first, 10 us |
|---|---|---|---|---|
| tt | 14.07 mA | 14.07 mA | 14.07 mA | 14.07 mA |
| ss_hot | 12.40 mA | 12.40 mA | 12.40 mA | 12.40 mA |
| ss_cold | 12.46 mA | 12.46 mA | 12.46 mA | 12.46 mA |
| ff_cold | 15.59 mA | 15.59 mA | 15.59 mA | 15.59 mA |
| ff_hot | 16.07 mA | 16.07 mA | 16.07 mA | 16.07 mA |

With vdd first nothing draws current until vcc rises. The reference's own start is set by xrfeed
charging the 1 pF at feed (about 40 ns). In the fast case with vcc first at tt, the stage current was
within 0.04% of its final value 60 ns after vcc had finished its ramp.

## Bench pitfalls
- A `meas avg` whose window is narrower than the transient's step fails with "out of interval". The
  start-up bench caps the step at 20 ns, against a 200 ns window.
- Vectors made in a transient's plot are lost after `setplot const`. Each case's current is carried
  over in a `set` variable.
