* Gavrel mismatch bench: stretch factor and offset at 11 and 19 ns, one sample a run
.param vdd=1.8
.include stretcher_drive.spice

.control
set num_threads=1
save charge discharge trip ramp
foreach interval 11n 19n
  alterparam tcharge=$interval
  reset
  tran 20p 1u 0 1n
  set file = stretch_{$interval}.txt
  wrdata $file v(charge) v(discharge) v(trip) v(ramp)
end
.endc
.end
