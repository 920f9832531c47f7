wrdata format cases from an rc low-pass and a resistive supply load
* ----------------------------------------------------------------------------
* wrdata_rc.sp    ngspice wrdata files for the txmeas reader tests
* ----------------------------------------------------------------------------

* Run from tests/cases with `ngspice -b wrdata_rc.sp`, no kit models needed.

* rc low-pass, 1 ns time constant
v1    in  0  dc 0 ac 1 pulse(0 1 0.1n 20p 20p 0.4n 1n)
r1    in  out  1k
c1    out 0    1p

* 10 mA supply load
vdd   vdd 0  dc 1.2
rload vdd 0  120

.control
set num_threads=1

tran 50p 1n
wrdata wrdata_tran_pairs.txt v(in) v(out) i(vdd)
set wr_vecnames
wrdata wrdata_tran_pairs_names.txt v(in) v(out) i(vdd)
set wr_singlescale
wrdata wrdata_tran_single_names.txt v(in) v(out) i(vdd)
unset wr_vecnames
wrdata wrdata_tran_single.txt v(in) v(out) i(vdd)

ac dec 2 1meg 1g
wrdata wrdata_ac_single.txt v(out) v(in)
set wr_vecnames
unset wr_singlescale
wrdata wrdata_ac_pairs_names.txt v(out) v(in)
.endc
.end
