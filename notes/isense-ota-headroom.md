# isense: OTA headroom and wide lv fingers

The OTA's inputs sit 0.2 V below vdd, so the NMOS pair's drain (vdd - Vsg of the mirror) is only
0.2 V + Vgs - Vsg above its source. The sg13_lv NMOS threshold is near 0.2 V at a source of 0.45 V,
lower than the lv PMOS threshold, so a wide pair in weak inversion sits in triode. The first cut
(pair 24u/2u and 8u/8u, mirror 20u/1.5u and 30u/1.5u, single fingers) had an OTA gain of only 1 to 3,
and the gain stage's own current errors then moved the trip 0.5 to 4 mV from balance.

Two things fixed it:

- A single lv finger wider than about 20 um shows a threshold some 0.2 V higher than the same width
  split into 5 um fingers (a 100u/0.5u PMOS at 5 uA has Vsg 0.58 V as one finger and 0.32 V as ten).
  Every wide device now uses fingers of 5 um.
- The pair is long and narrow (8u/16u, two fingers) so that its Vgs exceeds the mirror's Vsg, and the
  mirror is wide in weak inversion (100u/2u, 20 fingers) for the least Vsg. At 5 uA a side the pair
  keeps about 0.1 V above its saturation voltage at ss_cold.

Because the mirror's gm is about three times the pair's, its mismatch counts threefold at the input.
Its area (200 um^2 a device) is sized for that. The trip now sits within 0.03 mV of balance at every
corner.
