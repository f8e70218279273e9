* Output stage and bias: packet currents under mismatch

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* PD high for the operating point and released at 5 us; one source packet and one sink packet
* once the lines have settled
vpd_in pd_in 0 pwl(0 {vdd} 5u {vdd} 5.02u 0)
vsrc_in src_in 0 pwl(0 0 {tsrc} 0 {tsrc + 20n} {vdd} {tsrc + 20u} {vdd} {tsrc + 20.02u} 0)
vsnk_in snk_in 0 pwl(0 0 {tsnk} 0 {tsnk + 20n} {vdd} {tsnk + 20u} {vdd} {tsnk + 20.02u} 0)
.param tsrc = 1200u
.param tsnk = 1240u
rpd pd_in pd_r 4.7k
rsrc src_in src_r 4.7k
rsnk snk_in snk_r 4.7k

* signal inverters, trim pins and the stage with its bias
.include benches/stage_drivers.spice

* CE forced to 0.3 V
vforce ce 0 0.3

.include benches/options.spice

.control
set num_threads=1
save i(vforce)

* one source and one sink packet once the lines have settled, nominal code 9
tran 0.5u 1270u
meas tran qsource integ i(vforce) from=1198u to=1225u
meas tran qsink integ i(vforce) from=1238u to=1265u
let value = abs(qsource) / 20u * 1e9
echo "source_na = $&value"
let value = abs(qsink) / 20u * 1e9
echo "sink_na = $&value"
rusage all
.endc
.end
