* {{title}}
.include {{header}}
.include {{netlist}}

* supplies and the inputs held low
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0
vlow low 0 0

* instance 0 sweeps its inner node and output, the others hold one point each for the small signal
{{instances}}

.option {{options}}

.control
set num_threads=1
set numdgt=11
set temp = {{temp}}
dc vout_0 0 {{vdd}} {{step}} vinner_0 0 {{vdd}} {{step}}
let points = length(v({{node}}))
print points
{{prints}}
ac lin 1 {{frequency}} {{frequency}}
{{small}}
.endc
.end
