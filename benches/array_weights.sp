SAFLO array weights: top-plate transfer of each bank, small signal
* ============================================================================
* array_weights.sp    Bank capacitances from the core at 10 kHz
* ============================================================================
* Tokens between @ signs are filled in by the bench that runs this deck.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/saflo_core.spice

* The top plate floats in conversion, so rshunt gives the operating point a
* path. At 10 kHz 1 TOhm is 1e-5 of the array's reactance.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Core in conversion: mux off, comparator in reset, top plate floating
* ----------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vvrefp vrefp 0 dc 1.5 ac 1
vvrefn vrefn 0 dc 0.3 ac 0
vvcm vcm 0 0.9
vcolumns columns 0 0.9
voff off 0 0

vdac10 dac10 0 0
vdac9 dac9 0 0
vdac8 dac8 0 0
vdac7 dac7 0 0
vdac6 dac6 0 0
vdac5 dac5 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

xcore columns columns columns columns columns columns columns columns
+ columns columns columns columns columns columns columns columns
+ vrefp vrefn vcm vdda 0
+ off off off off off off off off off off off off off off off off
+ off off dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 off cmp rdy
+ saflo_core

.control
set num_threads=1

* one bank on vrefp at a time, every other bank on vrefn
let k = 10
while k >= 0
  alter vdac$&k dc = @VDD@
  ac lin 1 10k 10k
  let transfer = real(v(xcore.top))
  let current = abs(imag(i(vvrefp)))
  echo "bank $&k transfer = $&transfer current = $&current"
  alter vdac$&k dc = 0
  destroy $curplot
  let k = k - 1
end

* every bank on vrefn
alter vvrefp acmag = 0
alter vvrefn acmag = 1
ac lin 1 10k 10k
let transfer = real(v(xcore.top))
echo "all transfer = $&transfer"
.endc

.end
