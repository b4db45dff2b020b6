Load of the macro's clk, pd and rst_n pins on their drivers, as charge per rising edge over the supply
* The pins are driven straight from sources with 200 ps edges, and each source's charge is
* integrated over its edge. The sequencer is its routed netlist of kit cells.
.include ../spice/comparator.spice
.include ../spice/core.spice
.include $ROOT/build/flow/sequencer.spice
.include fixture.spice

.param cm=0.4

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* every control pin from a source
Vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Vpd pd 0 pwl(0 {vdd} 126n {vdd} 126.2n 0 3010n 0 3010.2n {vdd})
Vrst rst_n 0 pwl(0 0 110n 0 110.2n {vdd})

Vin vin 0 2m
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

Xdut vdd 0 inp inn clk pd rst_n out ready comparator
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.control
save clk pd vdd i(vclk) i(vpd) i(vrst) ready
tran 0.1n 3100n 0 1n

* clk edge in the run state, after the cold start, and pd rising in the middle of a high phase
meas tran ready_level find v(ready) at=2990n
meas tran clk_charge integ i(vclk) from=2999.9n to=3003n
meas tran pd_charge integ i(vpd) from=3009.9n to=3013n
meas tran rst_charge integ i(vrst) from=109.9n to=113n
let clk_ff = -clk_charge/v(vdd)[0]*1e15
let pd_ff = -pd_charge/v(vdd)[0]*1e15
let rst_n_ff = -rst_charge/v(vdd)[0]*1e15
echo "ready_level = $&ready_level"
echo "clk_ff = $&clk_ff"
echo "pd_ff = $&pd_ff"
echo "rst_n_ff = $&rst_n_ff"
.endc
.end
