* HOLSI pixel select stage: one link of the column's shift chain and its shadow latch
* Needs sky130_fd_sc_hd included by the deck.

.subckt pix_select SCLK SDI SUPD RST_N VDDP VSSL SDO SEL

* shift stage, its Q is the next pixel's SDI
* Smallest flip-flop: Q drives one D input a pixel pitch away.
XSHIFT SCLK SDI VSSL VSSL VDDP VDDP SDO sky130_fd_sc_hd__dfxtp_1

* shadow latch, transparent while SUPD is high
* Reset from RST_N, so that no pixel is selected from power-up while the chain's flip-flops
* still hold whatever they woke up with.
XHOLD SDO SUPD RST_N VSSL VSSL VDDP VDDP SEL sky130_fd_sc_hd__dlrtp_1

.ends
