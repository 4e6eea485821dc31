* one point of every device family that Toric simulates
{{models}}
.include {{netlist}}

.param vdd=1.8

* inv_2 driven by a 100 ps ramp into 10 fF
vvpwr vpwr 0 {vdd}
vin a 0 pwl(0 0 20p 0 '20p+100p/0.6' {vdd})
xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2
cload y 0 10f

* resistors at 1 V, each from its own source
vhigh high 0 1
xhigh high 0 0 sky130_fd_pr__res_high_po w=1 l=10
vgeneric generic 0 1
xgeneric generic 0 sky130_fd_pr__res_generic_po w=1 l=10
vxhigh xhigh 0 1
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po w=1 l=10
vwell well 0 1
rwell well 0 rnwell w=2 l=20
vli li 0 1
rli li 0 sky130_fd_pr__res_generic_l1 w=0.17 l=20
vmetal metal 0 1
rmetal metal 0 sky130_fd_pr__res_generic_m1 w=0.14 l=20

* MIM capacitor read by AC current at 1 MHz
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.option method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=11
set temp = {{temp}}
op
let r_high = -1/i(vhigh)
let r_generic = -1/i(vgeneric)
let r_xhigh = -1/i(vxhigh)
let r_well = -1/i(vwell)
let r_li = -1/i(vli)
let r_metal = -1/i(vmetal)
print r_high
print r_generic
print r_xhigh
print r_well
print r_li
print r_metal
set temp = {{temp}}
ac lin 1 1meg 1meg
let c_mim = -imag(i(vmim))/(2*pi*1e6)
print c_mim
set temp = {{temp}}
tran 0.05p 600p 0 0.05p
meas tran tout when v(y)=0.9 fall=1
let delay_inv = tout - (20p + 0.5*100p/0.6)
print delay_inv
.endc
.end
