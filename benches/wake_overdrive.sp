Comparator macro first decisions after wakes with the input held at the other sign until ready
* Whole macro with its sequencer as transistors. Before each wake the input sits at {before} of
* the sign opposite to the first decision, from pd entry (or from reset) until the falling edge
* at which ready rises, and then moves to 1 or 2 mV, as a SAR's DAC would.
*
* wake  kind                                  input before ready  first decision
* 1     cold start from reset                 -before             +1 mV
* 2     warm, 5 us sleep, 1 ns after an edge  +before             -2 mV
* 3     warm, 5 us sleep, 1 ns after an edge  -before             +1 mV
* 4     warm, 5 us sleep, 1 ns before an edge +before             -1 mV
* 5     cold, rst_n pulsed in power-down      -before             +2 mV
*
* A cold wake raises ready at the 13th falling edge after its release, a warm one at the first.
.include ../spice/comparator.spice
.include ../spice/core.spice
.include $ROOT/build/flow/sequencer.spice
.include fixture.spice

* Relative tolerance and solver as in the wakeup bench (Simulator tolerance record)
.option reltol=1e-3
.option klu

* trtol 1, which ngspice sets by itself in the co-simulation benches. At its default of 7 the
* time step through a decision grows to about 150 ps, and 1 mV decisions of the extracted macro
* at ss_cold came out right or wrong from one cycle to the next with the same input.
.option trtol=1

.param cm=0.2
.param before=100m

* supplies: macro, drivers and capture flops apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* Clock on a 50 ns grid, falling edges at 25 ns + k 50 ns, in counted trains: it runs from four
* cycles before each release to the next entry and stops low through each sleep, where a running
* clock would keep a breakpoint at every edge and double the run. The wakeup row sleeps with the
* clock running.
Vclk1 clk1 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n 31)
Vclk2 clk2 clk1 pulse(0 {vdd} 6350n 0.2n 0.2n 24.8n 50n 14)
Vclk3 clk3 clk2 pulse(0 {vdd} 11850n 0.2n 0.2n 24.8n 50n 14)
Vclk4 clk4 clk3 pulse(0 {vdd} 17350n 0.2n 0.2n 24.8n 50n 14)
Vclk5 clk_src clk4 pulse(0 {vdd} 18150n 0.2n 0.2n 24.8n 50n 19)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input, moving at pd entries and at the falling edges that raise ready
Vin vin 0 pwl(0 {-before}
+ 875n {-before} 875.2n 1m
+ 1530n 1m 1530.2n {before}
+ 6575n {before} 6575.2n -2m
+ 7030n -2m 7030.2n {-before}
+ 12075n {-before} 12075.2n 1m
+ 12530n 1m 12530.2n {before}
+ 17525n {before} 17525.2n -1m
+ 18030n -1m 18030.2n {-before}
+ 18975n {-before} 18975.2n 2m)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset at the start and inside the last sleep
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd} 18100n {vdd} 18100.2n 0 18200n 0 18200.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver

* power-down: cold release, three 5 us sleeps, a short one around the reset
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0
+ 1530n 0 1530.2n {vdd} 6526n {vdd} 6526.2n 0
+ 7030n 0 7030.2n {vdd} 12026n {vdd} 12026.2n 0
+ 12530n 0 12530.2n {vdd} 17524n {vdd} 17524.2n 0
+ 18030n 0 18030.2n {vdd} 18326n {vdd} 18326.2n 0)
Xpd vdrv 0 pd_src pd logic_driver

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture

* the SR latch powers up with out low
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.control
save clk vin pd vdd out ready qout qready
tran 0.5n 19100n 0 40n
set filetype=binary
write wake_overdrive.raw clk vin pd vdd out ready qout qready
.endc
.end
