SAFLO DAC capacitance of the MSB bank and the 1 LSB weight
* ============================================================================
* m5_dac_spread.sp    Capacitance of the 512 LSB bank and small weights
* ============================================================================

* The series midpoints of the 1 LSB weight and the termination have no DC
* path, so rshunt (1e12 Ohm from every node to ground) gives the operating
* point one. It shifts the 1 MHz readings by less than 1e-4.
.option rshunt=1e12

* top plate held at AC ground; its current is the charge of the driven bank
vtop top 0 0.9
vb512 b512 0 dc {vdd/2} ac 1
vb2 b2 0 dc {vdd/2} ac 0
vb1 b1 0 dc {vdd/2} ac 0
vrest rest 0 dc {vdd/2} ac 0

xarray top b512 rest rest rest rest rest rest rest b2 b1 rest rest rest 0 cdac_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_msb_ff = mag(i(vtop)) / (2 * pi * 1e6) * 1e15
print c_msb_ff

alter vb512 acmag=0
alter vb2 acmag=1
ac lin 1 1meg 1meg
let c_unit_ff = mag(i(vtop)) / (2 * pi * 1e6) * 1e15
print c_unit_ff

alter vb2 acmag=0
alter vb1 acmag=1
ac lin 1 1meg 1meg
let c_lsb_ff = mag(i(vtop)) / (2 * pi * 1e6) * 1e15
print c_lsb_ff

alter vb512 acmag=1
alter vb2 acmag=1
alter vrest acmag=1
ac lin 1 1meg 1meg
let c_array_pf = mag(i(vtop)) / (2 * pi * 1e6) * 1e12
print c_array_pf
.endc
