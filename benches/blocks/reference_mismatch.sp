references alone: D1 - D2 of the ideal ratio at 50 C from three references with the kit's mismatch

* three replicas of the reference at 50 uA, in the places of R_ref1 to R_ref3
i1 0 r1 50u
x1 r1 0 0 rutherm_rref
i2 0 r2 50u
x2 r2 0 0 rutherm_rref
i3 0 r3 50u
x3 r3 0 0 rutherm_rref

.control
op
let ref1 = v(r1)/50u
let ref2 = v(r2)/50u
let ref3 = v(r3)/50u

* the sensor at its 50 C value, as the references have theirs
let sensor = 10000
let d_diff = 8192*(sensor/(sensor+ref1) - ref3/(ref2+ref3))
echo d_diff = $&d_diff
echo r_ref_ohm = $&ref1
echo r_ref_ohm = $&ref2
echo r_ref_ohm = $&ref3
.endc
.end
