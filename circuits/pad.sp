* ----------------------------------------------------------------------------
* pad.sp    output pad pair with kit ESD diodes
* ----------------------------------------------------------------------------
* The kit's bondpad model is empty, so the pad metal is an estimated load.
* Both diodes of a side hold 53 fF at 1.05 V, a little below the output's
* mean level at typical, and the pad estimate makes up the 200 fF.

.subckt pad pad_p pad_n vdd vss

* ---- positive side ----
XDP1 vdd pad_p vss diodevdd_2kv                  ; kit 2 kV clamp to vdd
XDP2 vdd pad_p vss diodevss_2kv                  ; kit 2 kV clamp to vss
XCP  pad_p vss cparasitic c=147f                 ; pad metal, 200 fF with diodes

* ---- negative side ----
XDN1 vdd pad_n vss diodevdd_2kv                  ; kit 2 kV clamp to vdd
XDN2 vdd pad_n vss diodevss_2kv                  ; kit 2 kV clamp to vss
XCN  pad_n vss cparasitic c=147f                 ; pad metal, 200 fF with diodes

.ends pad
