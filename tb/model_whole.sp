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
+ t_cold={t_cold} t_hot={t_hot} v_low={v_low} v_high={v_high} stages={stages} v_soft={v_soft} v_pg_soft={v_pg_soft}
+ f_s_cold={f_s_cold} f_s_hot={f_s_hot} v_t_cold={v_t_cold} v_t_hot={v_t_hot} n_ring_cold={n_ring_cold} n_ring_hot={n_ring_hot} v_start_cold={v_start_cold} v_start_hot={v_start_hot}
+ c_ring_cold={c_ring_cold} c_ring_hot={c_ring_hot} c_cross_cold={c_cross_cold} c_cross_hot={c_cross_hot} i_off_cold={i_off_cold} i_off_hot={i_off_hot}
+ i_body_flat={i_body_flat} i_body_junction={i_body_junction} n_body={n_body} v_gap={v_gap}
+ n_switch={n_switch} gain_max_cold={gain_max_cold} gain_max_hot={gain_max_hot} gain_loss_cold={gain_loss_cold} gain_loss_hot={gain_loss_hot}
+ cf_low_cold={cf_low_cold} cf_high_cold={cf_high_cold} cf_low_hot={cf_low_hot} cf_high_hot={cf_high_hot}
+ v_sat_low_cold={v_sat_low_cold} v_sat_high_cold={v_sat_high_cold} v_sat_low_hot={v_sat_low_hot} v_sat_high_hot={v_sat_high_hot}
+ g_shunt_cold={g_shunt_cold} g_shunt_hot={g_shunt_hot} i_shunt_cold={i_shunt_cold} i_shunt_hot={i_shunt_hot}
+ v_pg_trip_cold={v_pg_trip_cold} v_pg_trip_hot={v_pg_trip_hot} i_pg_low_cold={i_pg_low_cold} i_pg_low_hot={i_pg_low_hot} g_pg_low_cold={g_pg_low_cold} g_pg_low_hot={g_pg_low_hot}
+ i_pg_high_cold={i_pg_high_cold} i_pg_high_hot={i_pg_high_hot} g_pg_high_cold={g_pg_high_cold} g_pg_high_hot={g_pg_high_hot}
.model lake_ember_model lake_ember

* The phase node's operating point is the frequency over its 1 pS leak, so the count is held at
* zero there and starts with the transient.
.ic v(phase)=0
cstore vout 0 {store}
cwvout vout 0 15f

* same gmin and abstol as the whole bench
* KLU took a third off the ring and whole runs of the drawn core, with the figures the same
* to 0.3%.
.option gmin=1e-16 abstol=1e-17 klu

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
