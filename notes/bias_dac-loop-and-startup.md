# bias_dac: follower loop and start-up benches

## Loop gain
The unit current's loop runs from the drain of xmref (node feed) through the follower xmfollow to
vref and back through xmref's gate. The tables below are for the Vgs-referenced unit current; the
first runs were made on the earlier Vbe reference, whose loop ran through xqvbe the same way.

The loop bench (`benches/loop.py`, a command bench) copies the netlist
that signoff hands it, moves the follower's gate onto a new node and joins it to feed with a 0 V
source, with a 0 A current source into feed. The operating point is that of the product netlist,
which carries no probe of its own.

Two AC runs on that operating point give Middlebrook's Tv (1 V through the break) and Ti (1 A into
feed), and the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian's method). The moved terminal must be
the one that takes the loop's signal in. With the driver and load sides swapped the formula returns a
different and wrong figure. On the earlier reference, breaking at the base of xqvbe instead of the follower's gate gave the same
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
Code 16, vbce loaded by the stage's 32 and the replica's 24 ballasted emitters with their collectors
at 0.75 V (`benches/vbce_load.inc`, shared with the DAC sweep). Run:
`signoff sim signoff/alyribbonamp.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`.

| corner | gain at 10 Hz | unity gain | phase margin |
|---|---|---|---|
| tt | 26.0 dB | 21.1 MHz | 68.9 deg |
| ss_hot | 24.6 dB | 14.4 MHz | 73.5 deg |
| ss_cold | 28.0 dB | 22.5 MHz | 70.3 deg |
| ff_cold | 27.0 dB | 29.8 MHz | 63.8 deg |
| ff_hot | 23.5 dB | 19.0 MHz | 68.0 deg |

The 1 pF at feed is the dominant pole. The margin is 64 to 74 deg, against 91 deg on the earlier Vbe
reference, and the compensation was left as it is.

Returned to vref instead of feed, the same cap leaves the loop with no margin (-42 to -48 deg over the
corners), because the pole at feed then moves up past the one at vref. That slip is kept as a planted
fault on the bias_loop_pm row.

## Start-up
`benches/startup.sp` ramps vcc (with vccpa) and vdd from zero with no operating point (`uic`), in
both orders, at 10 ns and 10 us. d4 follows vdd through its 500 ohm and the reference current follows
vcc. At each corner the four cases settled to the same stage current in every printed digit, which is
the untrimmed current at mid code (`make records/trim_nominal.txt`).

| corner | all four cases |
|---|---|
| tt | 14.18 mA |
| ss_hot | 13.13 mA |
| ss_cold | 13.55 mA |
| ff_cold | 14.76 mA |
| ff_hot | 15.08 mA |

With vdd first nothing draws current until vcc rises. The reference's own start is set by xrstart and
the reference mirror charging the 1 pF at feed.

## Bench pitfalls
- A `meas avg` whose window is narrower than the transient's step fails with "out of interval". The
  start-up bench caps the step at 20 ns, against a 200 ns window.
- Vectors made in a transient's plot are lost after `setplot const`. Each case's current is carried
  over in a `set` variable.
