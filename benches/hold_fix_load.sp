* HOLD-FIX LOAD
* pdly4 drives the hold-fix cell's input in the slice, and dly_hf2 is the one
* that closes hold. A stand-in for tgff6's D input sits behind it. Its supply is
* the including deck's ideal one, so its current counts nowhere.
.subckt hold_fix_load A VDD VSS
Xhold A h VDD VDD VSS dly_hf2
Cload h VSS {cload}
.ends
