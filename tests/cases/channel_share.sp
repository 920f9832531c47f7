* ----------------------------------------------------------------------------
* channel_share.sp    ladder rows with a known series share
* ----------------------------------------------------------------------------

* Line p at 1.25 GHz: 10 ohm plus 20 ohm || L at its 1.25 GHz corner (10 ohm
* real) is 0.2 Np of series loss; 1250 ohm with 1 F is 0.02 Np of shunt loss.
* The share is 0.2 / 0.22. Line n holds other values and must be ignored.

.subckt channel inp inn outp outn
Rpa1dc   inp    pa1_0   10
Lpa1     pa1_0  pa1_1   1n
Rpa1s1   pa1_1  pa1_2   20
Lpa1s1   pa1_1  pa1_2   2.54647908947e-09
Rpa1d1   pa1_2  pa1d1   1250
Cpa1d1   pa1d1  0       1
Tpa      pa1_2  0       outp 0 z0=50 td=1n rel=10

Rna1dc   inn    na1_0   99
Rna1s1   na1_0  na1_1   1
Lna1s1   na1_0  na1_1   1n
Rna1d1   na1_1  na1d1   50
Cna1d1   na1d1  0       1
Tna      na1_1  0       outn 0 z0=50 td=1n rel=10
.ends channel
