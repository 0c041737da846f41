model: reference array capacitance at a trim code, as the charge from 0 to the threshold
* The bits come from the logic supply through 1 kohm, as in the converter. REF is taken
* from 0 to 0.3 V in 3 us, about the slope of a reference ramp.

.param code=8
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8)}

vlogic vddl 0 {vdd}
bbit0 bit0_source 0 v = {bit0} * v(vddl)
rbit0 bit0_source t0 1k
bbit1 bit1_source 0 v = {bit1} * v(vddl)
rbit1 bit1_source t1 1k
bbit2 bit2_source 0 v = {bit2} * v(vddl)
rbit2 bit2_source t2 1k
bbit3 bit3_source 0 v = {bit3} * v(vddl)
rbit3 bit3_source t3 1k

xref ref 0 t0 t1 t2 t3 ref_array
vref ref_source 0 pwl(0 0 1u 0 4u 0.3 4.5u 0.3)
vprobe ref_source ref 0

.tran 5n 4.5u
.meas tran charge integ i(vprobe) from=1u to=4.4u
.end
