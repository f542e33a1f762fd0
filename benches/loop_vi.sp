* pucsen loop_vi bench
.include ../cells/pucsen.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param load_current = 1m
.param current_mode = 0

* supply, power switch and load
* Start Newton near the on-state, because the load current otherwise drives SW far
* below ground in the first iterations and the operating point can fail.
vsupply supply 0 {vdd}
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 0
rpg pgdrive pg 2
iload sw 0 {load_current}

* range pin, bias and output load
vrange rangedrive 0 {range_level}
rrange rangedrive range 1k
xbias ibias bench_bias
xload out bench_load

* device under test, opened at the pass gate
xdut vin sw pg range ibias out 0 drive load out pucsen_loops
vinject load drive dc 0 ac {1 - current_mode}
iinject 0 load dc 0 ac {current_mode}
vscale scale 0 {full_scale}
rscale scale 0 1meg

.control
set num_threads=1

* find the switch on-resistance
op
let ron = (v(vin) - v(sw)) / 1m
let full = v(scale)
set ron = $&ron
set full = $&full

* inject voltage, then current, at each sense level, 0% as in every off-time
foreach level 0 10 50 100
  let current = $level / 100 * $full / $ron + 1u
  alterparam load_current = $&current
  alterparam current_mode = 0
  reset
  ac dec 40 1 3g
  wrdata loop_{$level}_v.dat v(drive) v(load)
  alterparam current_mode = 1
  reset
  ac dec 40 1 3g
  wrdata loop_{$level}_i.dat i(vinject)
end
.endc
.end
