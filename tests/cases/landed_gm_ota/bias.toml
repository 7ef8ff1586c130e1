# The landed gm_ota's benches at commit 61196aa ran it at 5 uA, with half and double that as the ends of
# their sweeps and 50 mV as the smaller input offset. The cell had no tuned codes, so every tuned bias is 5 uA.
[bias]
nominal = 5e-6
ff_tuned = 5e-6
ss_tuned = 5e-6
lowest = 2.5e-6
highest = 10e-6
swing = 0.05
