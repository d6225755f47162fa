stand-in of the SAR ADC size, tt_nt1u
.include standin.spice

.control
tran 0.1u 2m 0 1u
rusage all
.endc
.end
