* Package channel model

* Conductor loss of one section
* The dc resistance is followed by three skin-effect branches (2.5, 12.5 and 62.5 GHz), fitted to
* the internal impedance Rdc x coth(x) of a flat conductor, with x = sqrt(j f / 0.2 GHz). The
* resistance stays within 4 % of it up to 20 GHz.
.subckt channel_skin a b
R0 a s0 0.325
R1 s0 s1 0.900
L1 s0 s1 57.3p
R2 s1 s2 0.711
L2 s1 s2 9.05p
R3 s2 b 6.55
L3 s2 b 16.7p
.ends

* Dielectric loss of one section
* Three relaxation branches (1, 6 and 36 GHz) give a conductance that rises in proportion to
* frequency, as a constant loss tangent of 0.084 would, within 3 % from 1 to 20 GHz. At 6.4 GHz
* the conductor gives about 2.3 dB and the dielectric about 0.3 dB of the line's attenuation.
.subckt channel_dielectric a
R1 a d1 57.9k
C1 d1 0 2.75f
R2 a d2 14.4k
C2 d2 0 1.85f
R3 a d3 1.62k
C3 d3 0 2.73f
.ends

* One section of the three coupled lines, 1.25 ps long
.subckt channel_section v_in n1_in n2_in v_out n1_out n2_out
* Series branches
* The inductance sets the magnitude of Z0 to 50 ohm at 6.4 GHz, where the conductor loss makes
* it complex.
Lv v_in v_a 24.7p
Ln1 n1_in n1_a 24.7p
Ln2 n2_in n2_a 24.7p
Xv_skin v_a v_out channel_skin
Xn1_skin n1_a n1_out channel_skin
Xn2_skin n2_a n2_out channel_skin

* Inductive coupling
* With the coupling capacitors below, this sets the near-end crosstalk to -34 dB at 6.4 GHz.
K1 Lv Ln1 0.066
K2 Lv Ln2 0.066
K3 Ln1 Ln2 0.0198

* Shunt branches
* Each neighbour has a coupling capacitor on one side only, so its ground capacitance is larger
* by one coupling capacitor to keep the three lines at the same total capacitance.
Cv v_out 0 19.45f
Cn1 n1_out 0 20.44f
Cn2 n2_out 0 20.44f
Cm1 v_out n1_out 0.985f
Cm2 v_out n2_out 0.985f
Xv_dielectric v_out channel_dielectric
Xn1_dielectric n1_out channel_dielectric
Xn2_dielectric n2_out channel_dielectric
.ends

* Victim between two neighbours, 5 mm, with pads
* Ground is node 0. The package is not made in the die's process, so no value here follows the
* corner parameters.
.subckt channel near far n1_near n1_far n2_near n2_far
* Pad and ESD
Cpad_near near 0 150f
Cpad_far far 0 150f
Cpad_n1_near n1_near 0 150f
Cpad_n1_far n1_far 0 150f
Cpad_n2_near n2_near 0 150f
Cpad_n2_far n2_far 0 150f

* Lossy coupled ladder, 25 ps
X1 near n1_near n2_near v1 n1_1 n2_1 channel_section
X2 v1 n1_1 n2_1 v2 n1_2 n2_2 channel_section
X3 v2 n1_2 n2_2 v3 n1_3 n2_3 channel_section
X4 v3 n1_3 n2_3 v4 n1_4 n2_4 channel_section
X5 v4 n1_4 n2_4 v5 n1_5 n2_5 channel_section
X6 v5 n1_5 n2_5 v6 n1_6 n2_6 channel_section
X7 v6 n1_6 n2_6 v7 n1_7 n2_7 channel_section
X8 v7 n1_7 n2_7 v8 n1_8 n2_8 channel_section
X9 v8 n1_8 n2_8 v9 n1_9 n2_9 channel_section
X10 v9 n1_9 n2_9 v10 n1_10 n2_10 channel_section
X11 v10 n1_10 n2_10 v11 n1_11 n2_11 channel_section
X12 v11 n1_11 n2_11 v12 n1_12 n2_12 channel_section
X13 v12 n1_12 n2_12 v13 n1_13 n2_13 channel_section
X14 v13 n1_13 n2_13 v14 n1_14 n2_14 channel_section
X15 v14 n1_14 n2_14 v15 n1_15 n2_15 channel_section
X16 v15 n1_15 n2_15 v16 n1_16 n2_16 channel_section
X17 v16 n1_16 n2_16 v17 n1_17 n2_17 channel_section
X18 v17 n1_17 n2_17 v18 n1_18 n2_18 channel_section
X19 v18 n1_18 n2_18 v19 n1_19 n2_19 channel_section
X20 v19 n1_19 n2_19 v20 n1_20 n2_20 channel_section

* Remaining delay
* The ladder was fitted with 5 ps of the line's 30 ps taken out, and these lossless lines put it
* back. Set rel=10 to keep them from adding a breakpoint at every small change of their inputs.
Tv v20 0 far 0 z0=50 td=5p rel=10
Tn1 n1_20 0 n1_far 0 z0=50 td=5p rel=10
Tn2 n2_20 0 n2_far 0 z0=50 td=5p rel=10
.ends
