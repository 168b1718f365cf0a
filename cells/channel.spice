* ============================================================================
*  channel.spice    receiver channel from detector input to STOP
* ============================================================================
* INR is the replica input, brought out for test currents. The logic-side
* pins (PD, HYST_EN, D0 to D9, BANK0, BANK1, ARMED and CMP) meet the
* calibration logic. Each crosses a kit buffer, so the analog blocks see
* real edges and the logic sees a real load.

.subckt channel VDD VSS IN INR IBIAS PD HYST_EN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ BANK0 BANK1 ARMED CMP STOP

* ----------------------------------------------------------------------------
*  Analog blocks
* ----------------------------------------------------------------------------
xbias  VDD VSS IBIAS PDA NSINK PINV VLOAD VCLAMP NTAIL ICMP IDAC  bias
xafe   VDD VSS IN INR VP VN NSINK PINV VLOAD VCLAMP NTAIL PDA HYSTA  afe_core
xcmp   VDD VSS VP VN ICMP PDA HYSTA CMPA                          comparator
xdac   VDD VSS INR IDAC PDA DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DA8 DA9 HYSTA
+      BANKA0 BANKA1  dac

* ----------------------------------------------------------------------------
*  Logic to analog
* ----------------------------------------------------------------------------
xbpd   PD      VSS VSS VDD VDD PDA    sky130_fd_sc_hd__buf_2
xbhy   HYST_EN VSS VSS VDD VDD HYSTA  sky130_fd_sc_hd__buf_2
xbd0   D0      VSS VSS VDD VDD DA0    sky130_fd_sc_hd__buf_2
xbd1   D1      VSS VSS VDD VDD DA1    sky130_fd_sc_hd__buf_2
xbd2   D2      VSS VSS VDD VDD DA2    sky130_fd_sc_hd__buf_2
xbd3   D3      VSS VSS VDD VDD DA3    sky130_fd_sc_hd__buf_2
xbd4   D4      VSS VSS VDD VDD DA4    sky130_fd_sc_hd__buf_2
xbd5   D5      VSS VSS VDD VDD DA5    sky130_fd_sc_hd__buf_2
xbd6   D6      VSS VSS VDD VDD DA6    sky130_fd_sc_hd__buf_2
xbd7   D7      VSS VSS VDD VDD DA7    sky130_fd_sc_hd__buf_2
xbd8   D8      VSS VSS VDD VDD DA8    sky130_fd_sc_hd__buf_2
xbd9   D9      VSS VSS VDD VDD DA9    sky130_fd_sc_hd__buf_2
xbk0   BANK0   VSS VSS VDD VDD BANKA0 sky130_fd_sc_hd__buf_2
xbk1   BANK1   VSS VSS VDD VDD BANKA1 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Analog to logic and STOP
* ----------------------------------------------------------------------------
xbcmp  CMPA    VSS VSS VDD VDD CMP    sky130_fd_sc_hd__buf_2
xbarm  ARMED   VSS VSS VDD VDD ARMEDA sky130_fd_sc_hd__buf_2
xstop  CMPA ARMEDA VSS VSS VDD VDD STOP  sky130_fd_sc_hd__and2_1

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
* estimated wire load, logic lines across the channel
cwpd     PDA    VSS  10f
cwhy     HYSTA  VSS  10f
cwk0     BANKA0 VSS  5f
cwk1     BANKA1 VSS  5f
cwd0     DA0    VSS  5f
cwd1     DA1    VSS  5f
cwd2     DA2    VSS  5f
cwd3     DA3    VSS  5f
cwd4     DA4    VSS  5f
cwd5     DA5    VSS  5f
cwd6     DA6    VSS  5f
cwd7     DA7    VSS  5f
cwd8     DA8    VSS  5f
cwd9     DA9    VSS  5f
* estimated wire load, comparator output to the STOP gate
cwcmp    CMPA   VSS  5f

.ends channel
