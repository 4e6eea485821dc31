* point {{index}}: slew {{slew}} ns, load {{load}} pF
alterparam tstart = {{tstart}}
alterparam tramp = {{tramp}}
alterparam cload = {{cload}}
reset
set temp = {{temp}}
{{stop}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran t50_{{index}} when v({{output}})={{v50}} {{edge}}=1
meas tran t20_{{index}} when v({{output}})={{v20}} {{edge}}=1
meas tran t80_{{index}} when v({{output}})={{v80}} {{edge}}=1
let delay_{{index}} = t50_{{index}} - {{tin}}
let slew_{{index}} = {{slew_expr}}
print delay_{{index}}
print slew_{{index}}
{{inner}}
destroy all
delete all
