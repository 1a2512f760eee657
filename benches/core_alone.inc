* core_alone
* Pad groups at VSS, LNA gate, source and cascode gate at VSS, drain at VDD,
* and the test pin open through 1 Mohm.
Xcore 0 0 vdd vdd 0 0 0 0 vdd iref vcas 0 0 test umbgate_core
Rvcas vcas 0 1meg
Rtest test 0 1meg
