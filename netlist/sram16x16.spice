* ------------------------------------------------------------------------------------------------------------
* sram16x16.spice: top level of the 16x16 SRAM macro
* ------------------------------------------------------------------------------------------------------------
* Wire loads outside the drawn columns at 0.15 fF/um; the parts inside come with the extracted columns.
.subckt sram16x16 CLK ME WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
xctrl OPEN ME WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A_L0 A_L1 A_L2 A_L3 D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14 D_L15
+ RD WR VDD VSS sram_ctrl
xtim CLK RD WR OPEN WLEN PRE_B WDE KICK SAE VDD VSS sram_timing
xdec A_L0 A_L1 A_L2 A_L3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS sram_decoder
xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L0 Q0 VDD VSS sram_column
xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L1 Q1 VDD VSS sram_column
xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L2 Q2 VDD VSS sram_column
xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L3 Q3 VDD VSS sram_column
xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L4 Q4 VDD VSS sram_column
xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L5 Q5 VDD VSS sram_column
xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L6 Q6 VDD VSS sram_column
xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L7 Q7 VDD VSS sram_column
xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L8 Q8 VDD VSS sram_column
xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L9 Q9 VDD VSS sram_column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L10 Q10 VDD VSS sram_column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L11 Q11 VDD VSS sram_column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L12 Q12 VDD VSS sram_column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L13 Q13 VDD VSS sram_column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L14 Q14 VDD VSS sram_column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_L15 Q15 VDD VSS sram_column
* ---- wordlines: decoder to the first column, 10 um ----
cwl0  WL0  VSS 1.5f
cwl1  WL1  VSS 1.5f
cwl2  WL2  VSS 1.5f
cwl3  WL3  VSS 1.5f
cwl4  WL4  VSS 1.5f
cwl5  WL5  VSS 1.5f
cwl6  WL6  VSS 1.5f
cwl7  WL7  VSS 1.5f
cwl8  WL8  VSS 1.5f
cwl9  WL9  VSS 1.5f
cwl10 WL10 VSS 1.5f
cwl11 WL11 VSS 1.5f
cwl12 WL12 VSS 1.5f
cwl13 WL13 VSS 1.5f
cwl14 WL14 VSS 1.5f
cwl15 WL15 VSS 1.5f
* ---- controls: timing block to the first column 20 um, WLEN 60 um, OPEN 40 um ----
cpre  PRE_B VSS 3f
cwde  WDE   VSS 3f
ckick KICK  VSS 3f
csae  SAE   VSS 3f
cwlen WLEN  VSS 9f
copen OPEN  VSS 6f
* ---- latch outputs: D_L 70 um, A_L 30 um ----
cdq0  D_L0  VSS 10.5f
cdq1  D_L1  VSS 10.5f
cdq2  D_L2  VSS 10.5f
cdq3  D_L3  VSS 10.5f
cdq4  D_L4  VSS 10.5f
cdq5  D_L5  VSS 10.5f
cdq6  D_L6  VSS 10.5f
cdq7  D_L7  VSS 10.5f
cdq8  D_L8  VSS 10.5f
cdq9  D_L9  VSS 10.5f
cdq10 D_L10 VSS 10.5f
cdq11 D_L11 VSS 10.5f
cdq12 D_L12 VSS 10.5f
cdq13 D_L13 VSS 10.5f
cdq14 D_L14 VSS 10.5f
cdq15 D_L15 VSS 10.5f
caq0  A_L0  VSS 4.5f
caq1  A_L1  VSS 4.5f
caq2  A_L2  VSS 4.5f
caq3  A_L3  VSS 4.5f
.ends sram16x16
