# cb_bias: holding the cascode node

A plain divider (one diode plus rppd below, rppd above) gives x2 = a (vcc - Vbe) with a near 0.65. Over
the corners vcc - Vbe runs from 1.01 to 1.32 V, so x2 spread by about 0.2 V. A Vbe multiplier of 1.6
under 0.375 of the divider removed Vbe from x2 entirely, but left 0.375 vcc plus the multiplier's own
current change, and x2 ran from 0.699 to 0.815 V.

The corners pair a low vcc with a high Vbe, so a small vcc term and a partial Vbe term offset each
other. A multiplier of 1.8 under 0.15 of the divider gives x2 from 0.704 to 0.796 V. The margin is thin:
the multiplier current still changes by 2.5 times over the corners (0.30 to 0.75 mA), and its Vbe with it.
A reference current for the multiplier would remove that term, at the cost of a larger block.
