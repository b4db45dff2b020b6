* StrongARM latch with NMOS input pair, precharged high while clk is low
.subckt strongarm vdd vss clk inp inn outp outn eq ready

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

* equaliser drive, NAND of the outputs: decided is high from the decision until the precharge
* Each output sees one lower and one upper device of the split nfet stack, so both carry the same
* load. Minimum widths: the NAND drives one inverter, and the three gates on each output add about
* 7% to the latch's decision time. The pfets hold vdd across them through every sleep.
XMen1 decided outp en1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMen2 en1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMen3 decided outn en2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMen4 en2 outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMep1 decided outp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMep2 decided outn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release delay: the equaliser opens about 10 ns after the precharge, not at it
* The ADC moves its DAC only after its flop has taken out at the falling edge. An old input that
* outlasts the opening by 1 ns drives the preamp back into saturation, so the equaliser stays
* closed while the input moves. Release is pulled up at once by the decision and let down by one
* long nfet into its MOS capacitor.
* While ready is low release is held up as well, so the preamp also sits equalised through sleep
* and through a wake until about 10 ns after the falling edge that raises ready. Its first decision
* after a wake then starts from zero difference, whatever the input was before ready.
* In sleep decided is low and release high, so XMrb2 holds vdd across it and is hvt like the
* NAND's pfets.
XMdi1 decided_b decided vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdi2 decided_b decided vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrs1 release decided_b rs_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the delay
XMrs3 rs_tail ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrs2 release decided_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrs4 release ready vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrc vss release vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 50 fF

* The release inverter trips as release falls through the point where its pfet overcomes its nfet.
* Its nfet is kept at minimum width, so that the trip point stays high enough at ss_cold, where
* the hvt pfet hardly turns on.
XMrb1 release_b release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrb2 release_b release vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMeq1 eq release_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeq2 eq release_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends strongarm
