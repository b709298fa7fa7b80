Second review of the Levsum plan
================================

Cases found by a second reading of the plan and the specification, kept here with what the project
did about each. The case texts are summarised in the project's words.

Case 1: the one-bit DAC and int1's input common mode
-----------------------------------------------------

*The case.* With the DAC as first planned (both bottom plates of Cr on VREFN in SH, one of them to
VREFP in DR), every bit lifts one Cr bottom plate by 0.5 V and lowers none: a common-mode charge of
about 0.25 pC per side and cycle into summing nodes whose common mode the OTA does not hold. Balanced
against the reset of C3, C4s and C4r to VCMI, the summing nodes would settle about 0.2 V above VCMI, past
the input pair's headroom at slow_1p08V_0C. Static benches biased at VCMI would not see it.

*It held for the plan.* The charge count is right for the DAC as planned.

*What was done.* Fixed in the design before the first run: each of Cr, C4r (int1) and Cr2 (int2) is
split into equal halves; in SH one half of each side rests on VREFP and the other on VREFN, and in DR
both halves of a side go to the reference that the bit selects for it. The differential charge is
y Cr Vref as before; the common-mode charge is zero, and the charge drawn from VREFP is the same for
either bit. The modulator benches print the mean of int1's summing-node common mode minus VCMI over the
counted cycles, held within +-50 mV by the project's row int1_sum_cm.
