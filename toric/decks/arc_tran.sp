* {{title}}
.include {{header}}
.include {{netlist}}

.param vdd={{vdd}} tstart=10p tramp=10p cload=1f
.param vstart={{vstart}} vend={{vend}}

* supplies and side inputs
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{{sides}}

* input ramp, 0 to 100 % in tramp
vin {{pin}} 0 pwl(0 {vstart} {tstart} {vstart} {tstart+tramp} {vend})

xdut {{ports}} {{cell}}
cload {{output}} 0 {cload}

.option {{options}}

.control
set num_threads=1
set numdgt=11
* Each point halts its transient once the output, and the inner node where the cell has one, is past its
* last level, and clears that condition (delete all) after its measures. The halt ends the same analysis
* to tstop early, so every time point and crossing up to there is that of a run to the end.
{{points}}
.endc
.end
