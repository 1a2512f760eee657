* umbgate
.include umbgate_analog.sp
.include ../build/decoder/test_decoder.sp

.subckt umbgate PAD RFOUT VDD VSS IREF TEST CLK RST_N TDI
Xanalog PAD RFOUT VDD VSS IREF TEST replica_en lna_off umbgate_analog
Xdecoder CLK RST_N TDI replica_en lna_off VDD VSS test_decoder
.ends
