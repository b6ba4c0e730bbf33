* Kit inverter pair for the stress measurement
.lib cornerMOSlv.lib mos_tt
.include cells.spice

vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 0.1n 0.1n 5n 10n)
xtop in out vdd 0 pair
c1 out 0 5f

.control
set num_threads=1
tran 10p 20n
write waves.raw
.endc
.end
