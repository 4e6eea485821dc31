* {{title}}
* Source a of each strip sets its bias and source b holds the other end at 0 V. Where both carry the
* same AC voltage, the AC current of the pair is the stray capacitance alone. Geometries are plain um
* numbers, because the models set .option scale=1.0u.
{{models}}

{{elements}}

.control
set num_threads=1
set numdgt=11
* Each temperature is set right before its analysis; no reset follows it (review finding R1)
{{analyses}}
.endc
.end
