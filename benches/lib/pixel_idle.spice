* Idle pixel as seen from the column: select device of pix_mirror

.subckt pixel_idle COL VDDP VSSL

* as XSEL in pix_mirror, gate held low
* Its source is the mirror gate node, which XOFF clamps to VSSL in a deselected pixel with about
* 1 nV across it (0.6 pA of leakage against 0.5 mS). The source is tied to VSSL here instead:
* 62 clamp devices sitting at zero VDS kept Newton from converging between DC points.
XSEL COL VSSL VSSL VSSL sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends
