* MOS capacitor behind a resistor
.include {{header}}

.param vdd={{vdd}} tstart={{tstart}} tramp={{tramp}}

* gate biased along the swing, read by AC current
vbias bias 0 dc 0 ac 1
xbias 0 bias 0 0 sky130_fd_pr__nfet_01v8 w={{width}} l={{length}}

* ideal steps through the resistor, one net per edge
vfall drivefall 0 pwl(0 {vdd} {tstart} {vdd} {tstart+tramp} 0)
rfall drivefall fall {{resistance}}
xfall 0 fall 0 0 sky130_fd_pr__nfet_01v8 w={{width}} l={{length}}
vrise driverise 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rrise driverise rise {{resistance}}
xrise 0 rise 0 0 sky130_fd_pr__nfet_01v8 w={{width}} l={{length}}

.option {{options}}

.control
set num_threads=1
set numdgt=11
foreach k {{indices}}
  let bias = $k*{{vstep}}
  alter vbias dc = $&bias
  set temp = {{temp}}
  ac lin 1 1meg 1meg
  let c_$k = -imag(i(vbias))/(2*pi*1e6)
  print c_$k
  destroy
end
set temp = {{temp}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran fall20 when v(fall)={{v20}} fall=1
meas tran fall50 when v(fall)={{v50}} fall=1
meas tran fall80 when v(fall)={{v80}} fall=1
meas tran rise20 when v(rise)={{v20}} rise=1
meas tran rise50 when v(rise)={{v50}} rise=1
meas tran rise80 when v(rise)={{v80}} rise=1
let fall_slew = fall20 - fall80
let rise_slew = rise80 - rise20
let fall_delay = fall50 - {{tmid}}
let rise_delay = rise50 - {{tmid}}
print fall_slew
print rise_slew
print fall_delay
print rise_delay
.endc
.end
