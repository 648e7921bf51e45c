# Model fault not counted as caught

The model fault, the vctrl preset switch left closed through standby, read relock 2.52 us at ss_hot. At tt, though, its patched copy stopped the model bench in the wake run. vbn never came back within 2 mV of its running level, and settling_time refused the record, so signoff saw an error at tt rather than a pass that turned into a fail (CI run of 3912098).

A vbn that stays off its level is a result, not a broken run. The bench now prints replica_settled = 0 and carries on. With that fixed, the faulted model at tt had not relocked within its 400-period record. The bench now prints the record's end as relock_us, which is a lower bound, together with relock_in_record = 0. A development run on a patched copy then read 8.22 us at tt, over the 2 us limit. Runs without the fault print the same figures as before, with replica_settled = 1 and relock_in_record = 1.
