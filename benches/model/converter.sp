* pucsen model in a 2 MHz peak-current-mode buck
.include card.spice
.include case.spice

.param period = 500n
.param blank = 40n
.param inductance = 10u
.param output_voltage = 1.8
.param diode_drop = 0.35
.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}

* switch sized so that G Ron is 9.6 V/A in both ranges
.param switch_ohm = {nominal_gain > 16 ? 0.4 : 1.2}

* peak at 90% of full scale in continuous conduction, 30% in discontinuous
.param peak_share = {discontinuous > 0.5 ? 0.3 : 0.9}
.param peak = {peak_share * full_scale / switch_ohm}
.param rise_time = {peak * inductance / (vdd - output_voltage - peak * switch_ohm)}
.param fall_time = {peak * inductance / (output_voltage + diode_drop)}
.param on_time = {discontinuous > 0.5 ? rise_time : period * (output_voltage + diode_drop) / (vdd + diode_drop - peak * switch_ohm)}
.param ripple = {(vdd - output_voltage - peak * switch_ohm) * on_time / inductance}
.param average = {discontinuous > 0.5 ? peak * (rise_time + fall_time) / (2 * period) : peak - ripple / 2}

* slope compensation at half the inductor's down-slope, as seen at OUT
.param ramp_rate = {0.5 * nominal_gain * switch_ohm * output_voltage / inductance}
.param command = {0.30 + nominal_gain * peak_share * full_scale + ramp_rate * on_time}

* supply with its source resistance and input capacitor
vsupply supply 0 {vdd}
rsource supply vin 50m
cinput vin input_esr 10u
rinput input_esr 0 5m

* power switch, low-side Schottky diode, switch node and inductor
bswitch vin sw i = v(vin, sw) * (0.5 / switch_ohm * (1 + tanh((v(vin, pg) - 1.5) / 0.15)) + 1n)
dbody sw vin body_diode
dfree 0 sw schottky
csw sw 0 20p
lpower sw output {inductance}
.model body_diode d(is=1e-12 n=1 cjo=10p)
.model schottky d(is=1u n=1.1 rs=0.05 cjo=20p)

* output capacitor and a load that balances the average inductor current
coutput output output_esr 10u
routput output_esr 0 10m
rload output 0 {output_voltage / average}
.ic v(output)={output_voltage}

* the model under test: RANGE, 10 uA of bias and 1 pF of load
vrange range 0 {range_level}
ibias ibias 0 10u
cout out 0 1p
n1 vin sw pg range ibias out 0 pucsen_model

* clock, high for the leading-edge blanking time
vclock clock 0 pulse(0 1 0 0.1n 0.1n {blank} {period})

* threshold: the command less the compensation ramp, which returns 5 ns before each clock edge
vramp ramp 0 pulse(0 {ramp_rate * (period - 10n)} 0 {period - 10n} 5n 0 {period})
bthreshold threshold 0 v = {command} - v(ramp)
bcompare compare 0 v = 0.5 + 0.5 * tanh((v(out) - v(threshold)) / 1m)

* latch: the clock sets it, the comparator resets it outside the blanking time
aclock [clock compare] [clock_d trip_d] detect
ablank clock_d open_d invert
areset [trip_d open_d] reset_d gate
aone one_d high
azero zero_d low
alatch one_d clock_d zero_d reset_d on_d off_d latch
adrive [on_d] [drive] driver
bpg pg 0 v = v(vin) * (1 - v(drive))
.model detect adc_bridge(in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n)
.model invert d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model gate d_and(rise_delay=0.1n fall_delay=0.1n)
.model high d_pullup
.model low d_pulldown
.model latch d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n)
.model driver dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)

.control
set num_threads=1
pre_osdi pucsen.osdi
* Save every vector, because save does not take the model's internal node n1#a by name.
save all
tran 1n 40u 0 1n
wrdata converter.dat v(out) v(threshold) v(vin) v(sw) v(pg) v(n1#a) i(lpower)
.endc
.end
