white noise source of the comparator's S-curve alone, into an RC low-pass
.param rc=$rc

* SOURCES
* The replica is built as trnoise builds its white noise, a sample every step with straight lines between, but from
* a seeded draw. ngspice 45 seeds trnoise from its process id, whatever seed the deck sets.
vtrnoise trnoise 0 dc 0 trnoise($amplitude $step 0 0)
vreplica replica 0 dc 0 $replica

* LOW-PASS FILTERS
rtrnoise trnoise outtrnoise 1meg
ctrnoise outtrnoise 0 {rc / 1meg}
rreplica replica outreplica 1meg
creplica outreplica 0 {rc / 1meg}

.control
set num_threads=1
tran $step $stop
meas tran trnoise_rms rms v(outtrnoise) from=$settle to=$stop
meas tran replica_rms rms v(outreplica) from=$settle to=$stop
let static_trnoise = trnoise_rms
let static_replica = replica_rms
print static_trnoise static_replica
.endc
.end
