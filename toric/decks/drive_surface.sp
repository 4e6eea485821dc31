* {{title}}
.include {{header}}
.include {{netlist}}

* supplies, side input levels, and the swept input and output nodes
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0
vhigh high 0 {{vdd}}
vlow low 0 0
vinput input 0 0
vsweep sweep 0 0

* one instance per side state, its output sensed from the swept node
{{instances}}

.option {{options}}

.control
set num_threads=1
set numdgt=11
set temp = {{temp}}
dc vsweep 0 {{vdd}} {{step}} vinput 0 {{vdd}} {{step}}
let points = length(v(sweep))
print points
{{prints}}
.endc
.end
