* {{title}}
.include {{header}}
{{cells}}

* supplies
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* Every stage is its own circuit, its nodes and net subcircuit named with its own prefix.
* Net geometries are plain numbers in um, because the models set .option scale=1.0u.
{{stages}}

.option {{options}}

.control
set num_threads=1
set numdgt=11
{{temperature}}
* Halt the transient once every sink is past its last crossing. It is the same analysis to tstop, halted,
* so every time point and crossing up to there is that of a run to the end.
{{stop}}
tran {{step}} {{tstop}} 0 {{step}}
* Each crossing is printed by meas itself, because a let on a failed measure is an error line of its
* own and would hide that the window was too short.
{{measures}}
.endc
.end
