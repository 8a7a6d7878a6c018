# cosim: the clock through a bridge with an unknown band

## Two rising edges a cycle
The first cosim runs passed every input of the logic through one adc_bridge with in_low at 0.3 vdd
and in_high at 0.7 vdd, so that a comparator output between the two reaches the RTL as x. Each bit
then took three clock periods instead of six (SETTLE_CYCLES = 4), and done rose at 4.55 us instead of
6.05 us. A clock edge that passes through the band goes 0 to x to 1 in the digital domain, and
Verilog counts both 0 to x and x to 1 as a posedge, so the logic saw two rising edges a cycle.

The fix was a second bridge for clk, rst_n and start with a single threshold at vdd/2, so that they
never pass through x. cmp keeps the band, since an x there is what the RTL must drop and the bench
must never read as a decision. With the fix every search takes 30 periods from start to done.

## Mismatch draws of the extracted stage
`records/search_match.txt` first compared the trim bench on the schematic with the cosim bench on
the extracted stage, seed by seed. The nominal codes agreed at every corner, but 37 of 50 seeded
runs differed by one to six codes while both ended near 14 mA. The extracted netlist lists the
stage's devices in another order, so the same seed gives each device another draw. The record now
runs both benches on the schematic, where a seed draws the same mismatch in both decks (the cosim
deck places the amplifier ahead of its logic buffers for the same reason).
