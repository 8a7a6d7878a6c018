# Common-mode bench port order

The first common-mode run gave a common-mode K of 0.67 and a |delta| of 25 at tt. scikit-rf's
se2gmm pairs the first half of the ports with each other (ports 1 and 2 form the first differential
port, 3 and 4 the second), while the deck had numbered them input, output, input, output. The
transform then mixed the input of one side with the output of the other.

The deck now numbers the ports inp, inn, outp, outn. The first test of the transform used a crossed
thru, which gives the same answer under either pairing and so did not catch this. A half thru (one
side connected, the other open) now tells the pairings apart.
