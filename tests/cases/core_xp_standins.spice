* stand-ins for sakmix_core with known loads at x', for the tests of benches/core_xp.sp

* 40 fF to vss and 10 fF to the lop gate, which the bench holds at 0 V
.subckt core_known xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd vss
cground xp vss 40f
cgate xp lop 10f
.ends core_known

* twice the load
.subckt core_double xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd vss
cground xp vss 80f
cgate xp lop 20f
.ends core_double

* a conductance alone, which carries no capacitance
.subckt core_resistive xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd vss
rleak xp vss 20k
.ends core_resistive
