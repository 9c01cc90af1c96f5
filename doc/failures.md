# Design failures

Each entry gives what failed, the cause and the fix, with the run that showed it.

## Cell read noise margin collapsed at a 0.35 VDD bitline

The first cell (pull-up 0.15/0.18 um, pull-down 0.30/0.13 um, access 0.15/0.13 um) had a read noise margin of 5 mV mean over four samples at tt (`signoff sim signoff/kersa.toml rnm --corner tt --samples 4`, schematic), and a nominal margin of zero at the 0.35 VDD butterfly at tt, ff, and fs. With both bitlines low the access device pulls the 1 node down, and the minimum pull-up could not hold it. A precharged-high array never sees this, because there the access device only disturbs the 0 node.

The cell was resized by a nominal sweep of the butterfly and a write into a 1 kOhm path at eight corner and temperature points (our own decks). The pull-up went to 0.35/0.13 um, the pull-down to 0.60/0.13 um and the access device to 0.20/0.30 um, the longer channel also cutting its mismatch. Forty samples at fs then gave 132 mV mean and 13.5 mV sigma, and the slowest write flip was 0.48 ns at ff, 105 C. The wider pull-up costs standby leakage.
