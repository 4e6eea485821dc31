* {{title}}
.include {{header}}
.include {{netlist}}

.param vdd={{vdd}} vstart=0 vend={{vdd}}

* supplies and side inputs
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{{sides}}

* input ramp, 0 to 100 % in tramp
vin {{pin}} 0 pwl(0 {vstart} {{tstart}} {vstart} '{{tstart}}+{{tramp}}' {vend})

xdut {{ports}} {{cell}}
cload {{output}} 0 {{cload}}

.option {{options}}

.control
set num_threads=1
set numdgt=11

* rising input
alterparam vstart = 0
alterparam vend = {{vdd}}
reset
set temp = {{temp}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran qrise integ i(vin) from={{tstart}} to={{tstop}}
let charge_rise = qrise
print charge_rise
destroy all

* falling input
alterparam vstart = {{vdd}}
alterparam vend = 0
reset
set temp = {{temp}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran qfall integ i(vin) from={{tstart}} to={{tstop}}
let charge_fall = qfall
print charge_fall
.endc
.end
