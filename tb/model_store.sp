* lake-ember model fit: the store and its wire at this corner
* A ramp of 1 V/ms draws 1 nA for every picofarad.

vramp vout 0 pwl(0 0 1m 1)
cstore vout 0 10p
cwvout vout 0 15f

.control
set num_threads=1
save i(vramp)
tran 10u 1m
let istore = -i(vramp)
settype notype istore
write model_store.raw istore
.endc
.end
