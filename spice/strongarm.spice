* StrongARM latch with NMOS input pair, precharged high while clk is low
.subckt strongarm vdd vss clk inp inn outp outn eq

* clocked tail, two halves sharing their drain
XMtail1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMtail2 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58

* input pair, fingers A B B A; the inner two share a tail diffusion
XMip1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um2 a side, 4.5 mV before the preamp gain
XMin1 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.435 pd=6.58 ps=3.29
XMin2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.435 pd=6.58 ps=3.29
XMip2 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled inverters
* Standard-threshold PMOS are safe here: clk stays low in power-down, so every node sits at vdd.
XMnp outp outn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnn outn outp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge, outputs and inner nodes
XMrp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser drive, NAND of the outputs: high from the decision until the precharge
* Each output sees one lower and one upper device of the split nfet stack, so both carry the same
* load. The pfets are hvt because they hold vdd across them through every sleep.
* Minimum widths: eq carries about 7 fF (the preamp's equaliser gate, the 4 fF wire, these drains)
* and still rises within 0.25 ns of the decision and falls within 0.35 ns of the falling clock edge.
* Three gates on each output add about 7% to the latch's decision time.
XMen1 eq outp en1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMen2 en1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMen3 eq outn en2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMen4 en2 outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMep1 eq outp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMep2 eq outn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strongarm
