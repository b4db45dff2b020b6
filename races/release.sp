Comparator macro on the kit-cell sequencer: warm wake after a release at a swept phase of the clock
* Cold start, a short sleep and a warm wake with its reconnection, a second sleep, then pd is
* released phase ns after a falling clock edge (the midpoints of the source edges), and must wake warm.
.include macro.spice

.param cm=0.4
.param phase=0

* power-down: cold start, sleep, warm wake, sleep, raced release
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0
+ 2530n 0 2530.2n {vdd} 2826n {vdd} 2826.2n 0
+ 3330n 0 3330.2n {vdd} {3625e-9 + phase * 1e-9} {vdd} {3625e-9 + phase * 1e-9 + 0.2e-9} 0)

* input held around each sleep, with its sign changed inside it
Vselect select 0 pwl(0 1 2425n 1 2425.1n 0 2925n 0 2925.1n 1 3225n 1 3225.1n 0 3725n 0 3725.1n 1)
Vfixed fixed 0 pwl(0 2m 2675n 2m 2675.2n -2m 3475n -2m 3475.2n 2m)

* decisions that must be valid: 2 us after the cold release, from 200 ns after the first warm one,
* and from the latest first decision after the raced release
Vwindow window 0 pwl(0 0 2226n 0 2226.1n 1 2530n 1 2530.1n 0 3026n 0 3026.1n 1 3330n 1 3330.1n 0
+ 3700n 0 3700.1n 1)

.control
save clk vin pd window vdd out ready qout qready xdut.xcore.hold
tran 0.5n 4100n 0 5n
set filetype=binary
write race.raw clk vin pd window vdd out ready qout qready xdut.xcore.hold
.endc
.end
