* {{title}}
.include {{header}}
.include {{netlist}}

.param vdd={{vdd}}

* supplies, side inputs and the output held at its starting rail
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{{sides}}
vhold {{output}} 0 dc {{vhold}}

* input pin biased along the swing, read by AC current at 1 MHz
vin {{pin}} 0 dc 0 ac 1

xdut {{ports}} {{cell}}

.control
set num_threads=1
set numdgt=11
let c_in = vector({{count}})
let k = 0
foreach bias {{biases}}
  alter vin dc = $bias
  set temp = {{temp}}
  ac lin 1 1meg 1meg
  let c_in[k] = -imag(i(vin))/(2*pi*1e6)
  let k = k + 1
  destroy
end
* trapezoid mean over the swing
let c_mean = ({{count}}*mean(c_in) - (c_in[0] + c_in[{{last}}])/2)/{{last}}
print c_mean
.endc
.end
