capacitor array ratios after extraction, one mismatch sample

* SMALL ARRAY, GROUPS 1 1 2 4 8
xsmall stop s0 s1 s2 s3 s4 sshield 0 cap_array_small
vstop stop 0 dc 0
vsshield sshield 0 dc 0
vs0 s0 0 dc 0 ac 0
vs1 s1 0 dc 0 ac 0
vs2 s2 0 dc 0 ac 0
vs3 s3 0 dc 0 ac 0
vs4 s4 0 dc 0 ac 0

* 7-BIT ARRAY, GROUPS 1 1 2 ... 64
xseven btop b0 b1 b2 b3 b4 b5 b6 b7 bshield 0 cap_array_7bit
vbtop btop 0 dc 0
vbshield bshield 0 dc 0
vb0 b0 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0

* MEASUREMENT
* Each group is driven alone with 1 V of AC, and the current into its array's grounded top plate gives the
* capacitance between the two, wiring included. Every other group and the shield stay at AC ground.
.control
set num_threads=1
let w = 2 * pi * 1e6
foreach group s0 s1 s2 s3 s4
  alter v$group acmag=1
  ac lin 1 1meg 1meg
  let c = imag(i(vstop)) / w
  set c_$group = "$&c"
  alter v$group acmag=0
end
foreach group b0 b1 b2 b3 b4 b5 b6 b7
  alter v$group acmag=1
  ac lin 1 1meg 1meg
  let c = imag(i(vbtop)) / w
  set c_$group = "$&c"
  alter v$group acmag=0
end

* largest group against the sum of the others
let ratio_small_pct = ($c_s4 / ($c_s0 + $c_s1 + $c_s2 + $c_s3) - 1) * 100
let ratio_7bit_pct = ($c_b7 / ($c_b0 + $c_b1 + $c_b2 + $c_b3 + $c_b4 + $c_b5 + $c_b6) - 1) * 100

* each group against its units of the array's mean unit
let unit_small = ($c_s0 + $c_s1 + $c_s2 + $c_s3 + $c_s4) / 16
let error_small = vector(5)
let error_small[0] = abs($c_s0 / unit_small - 1)
let error_small[1] = abs($c_s1 / unit_small - 1)
let error_small[2] = abs($c_s2 / unit_small - 2)
let error_small[3] = abs($c_s3 / unit_small - 4)
let error_small[4] = abs($c_s4 / unit_small - 8)
let systematic_small_units = vecmax(error_small)
let unit_7bit = ($c_b0 + $c_b1 + $c_b2 + $c_b3 + $c_b4 + $c_b5 + $c_b6 + $c_b7) / 128
let error_7bit = vector(8)
let error_7bit[0] = abs($c_b0 / unit_7bit - 1)
let error_7bit[1] = abs($c_b1 / unit_7bit - 1)
let error_7bit[2] = abs($c_b2 / unit_7bit - 2)
let error_7bit[3] = abs($c_b3 / unit_7bit - 4)
let error_7bit[4] = abs($c_b4 / unit_7bit - 8)
let error_7bit[5] = abs($c_b5 / unit_7bit - 16)
let error_7bit[6] = abs($c_b6 / unit_7bit - 32)
let error_7bit[7] = abs($c_b7 / unit_7bit - 64)
let systematic_7bit_units = vecmax(error_7bit)
print ratio_small_pct ratio_7bit_pct systematic_small_units systematic_7bit_units
.endc
