* Idle pixel as seen from the column: select device of pix_mirror

.subckt pixel_idle COL VDDP VSSL

* as XSEL in pix_mirror, gate held low
* Its source is the mirror gate node, which XOFF clamps to VSSL in a deselected pixel with about
* 1 nV across it (0.6 pA of leakage against 0.5 mS). The source is tied to VSSL here instead:
* 62 clamp devices sitting at zero VDS kept Newton from converging between DC points.
* Drawn as five fingers of W=8 (layout/pixel.py), whose strips give COL 8.2 um2 and 50 um of
* drain in Magic's extraction.
XSEL COL VSSL VSSL VSSL sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.63 as=1.63 pd=10 ps=10 m=5

* wiring of the drawn mirror from COL to IN (6.5 fF), VC (1.3 fF), SEL and VSSL, all held low
CWIRE COL VSSL 8.7f

.ends
