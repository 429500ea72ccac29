# Core layout: buried layer of the well taps

## Failure

With the kit's ntap1 cells beside pMOS of 2.5 um fingers, DRC reported NBL.b (nBuLay space or notch of the same net, 1.5 um) at every tap, with markers 0.9 um apart.

## Cause

The kit's DRC deck generates an nBuLay under every N-well wider than about 3 um (the well sized down by 1.495 um and up by 0.495 um) and joins it with the drawn nBuLay. The ntap1 cell draws its own nBuLay, 1.48 um square, which then sat 0.9 um from the generated one under the device's well.

## Fix

Well and substrate taps are drawn as plain rectangles (active, well or implant, contacts and Metal1), as tall as the device beside them and without a drawn nBuLay. A pMOS well that runs on for more than 15 um gets a further tap, which keeps every P+ diffusion within the 20 um of LU.a.
