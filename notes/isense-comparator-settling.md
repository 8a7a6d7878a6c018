# isense: comparator settling after a code step

The SAR reads cmp a few 100 ns clocks after each bit change, so the comparator must recover from the
largest overdrive the search can leave (16 LSB) and be right for a residual of 1/4 LSB within that
window. `benches/cmp_settle.sp` steps the code on the bit sources (2 ns edges behind the harness's
500 ohm) from 31 to 15 (cmp rises) and from 0 to 16 (cmp falls), with Iref set 1/4 LSB from the
balance at the final code. `make records/cmp_settle.txt` keeps the five corners.

## The first comparator
First run of the bench (`make records/cmp_settle.txt`) on the comparator with a 10 uA tail, 64u/4u
pair, 40u/8u mirror and a gain stage PMOS equal to the mirror:

| corner | settle_up_ns | settle_down_ns |
|---|---|---|
| tt | 2741 | 957 |
| ss_hot | 3455 | 1098 |
| ss_cold | 2932 | 990 |
| ff_cold | 2187 | 830 |
| ff_hot | 2523 | 918 |

The replica current settles within about 50 ns of the code step, so the rest of the time is the
OTA's. With cmp low the OTA output sits near vcc and must fall about 0.9 V to the trip point, near
the level of dio. The largest load on that node is the gate of the gain stage PMOS (320 um^2). For a
residual of 1/4 LSB the output only ends about 50 mV past the trip point, so it approaches the trip
along the OTA's own output time constant (about 1 us at tt, from the waveform) and crosses it after
nearly three of them. The down step starts with the output only 0.15 V below the trip point, so it
is about three times faster.

## First attempt: half a sink unit
Tail of eight units, pair 128u/2u (the same area), mirror 80u/4u (the same area and density), gain
stage PMOS 10u/4u on a 2u/8u sink of half a unit. The settling fell to 141-235 ns, but the trip
moved from -0.0025 LSB to between -0.0125 and -0.0275 LSB. The second attempt changed only the gain
stage and brought the trip back, so the 2 um sink does not copy half of a 4 um unit, most likely
because a narrow device's threshold differs. Fix: the gain stage's sink is always one whole unit,
and the PMOS is sized at the mirror's density for that current.

## Second attempt: a whole sink unit
As the first, with the PMOS 20u/4u on one unit. The trip came back to the sweep's step, but the
settling grew to 184-305 ns (305 ns up at ss_hot), and the offset sigma over 20 seeds was 0.591 mV
at tt and 0.592 mV at ff_hot, above the 0.577 and 0.573 mV of the first comparator. Fix: more tail
current and more pair area.

## Third attempt: sixteen units, long mirror
Tail of sixteen units, pair 256u/2u, mirror 160u/4u, gain stage PMOS 20u/4u. Offset sigma fell to
0.388 and 0.396 mV, and settling was 139-230 ns. At ss_hot the mirror's node (two 640 um^2 gates)
took about 80 ns to recover from the overdrive, and while it did the mirror held the output up. Fix:
a shorter mirror of the same width.

## Fourth attempt: narrow mirror
Mirror 80u/4u with the gain stage PMOS 10u/4u, to halve the mirror's gate area. At sixteen tail
units its Vsg grew so far that the pair kept only 0.07 to 0.09 V of Vds and left saturation. The
trip moved to -0.157 LSB at ff_hot and the down step took 318 ns there. Fix: keep the mirror wide
and cut its length instead.

## What is kept
Tail of sixteen units, pair 256u/2u, mirror 160u/2u, gain stage PMOS 20u/2u (an eighth of the
mirror) on one unit. The mirror has the first comparator's gate area at half its current density, so
the pair keeps 0.25 to 0.29 V of Vds and the mirror's node recovers quickly. The gm of the mirror is
0.56 times the pair's at tt. Figures from `records/cmp_settle.txt` and `records/cmp_trip.txt`:

| corner | settle_up_ns | settle_down_ns | trip_err_lsb |
|---|---|---|---|
| tt | 122 | 77 | -0.0025 |
| ss_hot | 160 | 115 | -0.0025 |
| ss_cold | 134 | 130 | -0.0025 |
| ff_cold | 95 | 62 | -0.0025 |
| ff_hot | 113 | 83 | -0.0025 |

The offset sigma over the 20 seeds of `records/cmp_offset.txt` is 0.435 mV at tt and 0.446 mV at
ff_hot (0.077 and 0.086 LSB), against 0.577 and 0.573 mV before. The comparator draws about 77 uA
from vcc at tt with cmp high (17 uA before) and the same 4.2 uA from vdd.

## Mismatch and the settling window
The bench sets Iref from the balance, so a seed's offset moves the residual the comparator sees.
Over 20 seeds (`make records/cmp_settle_seeds.txt`) the settling reaches 203 ns at tt and 273 ns at
ss_hot, both at sample 16. Its trip error is +0.23 LSB at tt in `records/cmp_offset.txt`, which
leaves the up step almost no residual. Three 100 ns cycles between the code change and the first
synchroniser flop cover the nominal worst (160 ns at ss_hot) with 140 ns to spare and the 20 seeds
with 27 ns. Two cycles would leave 40 ns nominally and would miss 3 of the 40 seeds. A residual that
the offset takes close to zero is slow at any window. A bit decided wrongly on a residual of r LSB
leaves the search at the other code next to the true value, as an extra offset of r would.
