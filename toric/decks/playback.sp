* {{title}}
.include {{header}}
.include {{netlist}}

* supplies
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* The net once behind the cell's transistors and once behind its drive data.
* Net geometries are plain numbers in um, because the models set .option scale=1.0u.
{{net}}

* cell
{{cell}}

* drive data
{{model}}

.option {{options}}

.control
set num_threads=1
set numdgt=11
set temp = {{temp}}
* Halt once the far sink on both sides is past its last crossing. It is the same analysis to tstop, halted,
* so every time point and crossing up to there is that of a run to the end.
{{stop}}
tran {{step}} {{tstop}} 0 {{step}}
* Each crossing is printed by meas itself, so that a failed one shows as such.
{{measures}}
.endc
.end
