* Lossless channel for tests
* Each line is a matched 50 ohm delay of 39.0625 ps, which is 8 samples at 16 a UI. The first
* neighbour couples to the victim's near end through 20 fF, the second does not couple.
.subckt channel near far n1_near n1_far n2_near n2_far
Tv near 0 far 0 z0=50 td=39.0625p
Tn1 n1_near 0 n1_far 0 z0=50 td=39.0625p
Tn2 n2_near 0 n2_far 0 z0=50 td=39.0625p
Cc near n1_near 20f
.ends
