SAFLO capacitor array bank weights, small signal
* ============================================================================
* cdac_weights.sp    Top-plate transfer of every bank
* ============================================================================

* The top plate floats as in conversion, and the series units of b0 and bt
* leave mid1 and midterm with no DC path, so rshunt gives the operating
* point one. At 10 kHz 1 TOhm is 1e-5 of the array's reactance.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Array on a floating top plate
* ----------------------------------------------------------------------------

vb9  b9  0 dc 0.3 ac 0
vb8  b8  0 dc 0.3 ac 0
vb7  b7  0 dc 0.3 ac 0
vb6  b6  0 dc 0.3 ac 0
vb5  b5  0 dc 0.3 ac 0
vb4  b4  0 dc 0.3 ac 0
vb3  b3  0 dc 0.3 ac 0
vb2  b2  0 dc 0.3 ac 0
vb1  b1  0 dc 0.3 ac 0
vb0  b0  0 dc 0.3 ac 0
vbt  bt  0 dc 0.3 ac 0
vbrp brp 0 dc 1.5 ac 0
vbrn brn 0 dc 0.3 ac 0
vvssa vssa 0 0

xdut top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn vssa cdac_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* clear the file of an earlier run
shell rm -f cdac_transfers.txt

* Each transfer goes to the file, not the log, because echo keeps only six
* digits and every "name = number" line of the log is judged.
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn
  alter v$plate acmag = 1
  ac lin 1 10k 10k
  let transfer_$plate = real(v(top))
  wrdata cdac_transfers.txt transfer_$plate
  alter v$plate acmag = 0
  destroy $curplot
end

* every plate together, for the superposition check
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn
  alter v$plate acmag = 1
end
ac lin 1 10k 10k
let transfer_all = real(v(top))
wrdata cdac_transfers.txt transfer_all
.endc

.end
