* lake-ember model: the Verilog-A cold starter charging its store from the generator
* The fitted parameters, the store size and the stop conditions arrive as .param lines ahead of
* this deck.

.csparam phase_stop={phase_stop}
.csparam vout_stop={vout_stop}
.csparam time_cap={time_cap}
.csparam step_max={step_max}

.param vsupply={vdd}
vgen gen 0 pwl(0 0 50u {vsupply})
rgen gen vin 5
vref vref 0 {vsupply}
vmeter vin vin_model 0
nstarter vin_model vout phase 0 lake_ember_model
+ f_ref={f_ref} v_ref={v_ref} n_ring={n_ring} v_start={v_start} v_soft={v_soft}
+ c_ring={c_ring} g_ring={g_ring}
+ stages={stages} gain={gain} cf_eff={cf_eff} v_sat={v_sat}
+ g_shunt={g_shunt} i_shunt={i_shunt}
+ v_pg_trip={v_pg_trip} v_pg_soft={v_pg_soft}
+ i_pg_low={i_pg_low} g_pg_low={g_pg_low} i_pg_high={i_pg_high} g_pg_high={g_pg_high}
.model lake_ember_model lake_ember
xstore vout 0 sky130_fd_pr__cap_mim_m3_1 w={store_side} l={store_side}
cwvout vout 0 15f

* same gmin and abstol as the whole bench
.option gmin=1e-16 abstol=1e-17

.control
set num_threads=1
pre_osdi lake_ember.osdi
save v(vout) v(phase) v(vref) i(vmeter)

* stop at the period count or at the output level, whichever comes first
stop when v(phase) > $&phase_stop
stop when v(vout) > $&vout_stop
tran 1u $&time_cap 0 $&step_max
let vout = v(vout)
let phase = v(phase)
let vref = v(vref)
let iin = i(vmeter)
settype notype iin
write model_whole.raw vout phase vref iin
.endc
.end
