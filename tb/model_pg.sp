* lake-ember model fit: pg supply current against VOUT on a rising sweep

* Femtoampere currents at ss_cold, so gmin and abstol are lowered as in the pg bench.
.option gmin=1e-16 abstol=1e-17

vforce vout 0 0
xpg vout pg 0 pg
cwpg pg 0 5f

.control
set num_threads=1
save v(vout) v(pg) i(vforce)
dc vforce 0 1.0 0.01
let ipg = -i(vforce)
settype notype ipg
write model_pg.raw v(vout) v(pg) ipg
.endc
.end
