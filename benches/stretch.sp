* Gavrel stretch bench: stretch factor, INL and offset over 10 to 20 ns
.param vdd=1.8
.include stretcher_drive.spice

.control
set num_threads=1
save charge discharge trip ramp
foreach interval 10n 11n 12n 13n 14n 15n 16n 17n 18n 19n 20n
  alterparam tcharge=$interval
  reset
  tran 20p 1u 0 1n
  set file = stretch_{$interval}.txt
  wrdata $file v(charge) v(discharge) v(trip) v(ramp)
end
.endc
.end
