* sram16x16: 16-word by 16-bit 6T SRAM macro with a negative-bitline write assist (top level).
* Blocks: sram_ctrl (registers, synthesised from rtl/sram_ctrl.sv into build/sram_ctrl.spice),
* sram_timing, sram_decoder and 16 sram_column. The decks include every file.
* Wire loads of the nets between blocks (until the macro is drawn), at 0.15 fF/um. The columns are drawn
* (8 um wide): the parts of the wordlines and control nets that run inside them come with the extracted
* columns, so only the runs outside the columns are estimated here:
*   wordlines: decoder to the first column, 10 um = 1.5 fF
*   PRE_B, WDE, KICK, SAE: timing block to the first column, 20 um = 3 fF
*   WLEN: timing block to the predecoder, 60 um = 9 fF
*   D_Q: registers to the write drivers, 70 um on average = 10.5 fF; A_Q: to the decoder, 30 um = 4.5 fF
.subckt sram16x16 CLK ME WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
xctrl CLK ME WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ RD WR VDD VSS sram_ctrl
xtim CLK RD WR WLEN PRE_B WDE KICK SAE VDD VSS sram_timing
xdec A_Q0 A_Q1 A_Q2 A_Q3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS sram_decoder
xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q0 Q0 VDD VSS sram_column
xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q1 Q1 VDD VSS sram_column
xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q2 Q2 VDD VSS sram_column
xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q3 Q3 VDD VSS sram_column
xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q4 Q4 VDD VSS sram_column
xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q5 Q5 VDD VSS sram_column
xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q6 Q6 VDD VSS sram_column
xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q7 Q7 VDD VSS sram_column
xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q8 Q8 VDD VSS sram_column
xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q9 Q9 VDD VSS sram_column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q10 Q10 VDD VSS sram_column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q11 Q11 VDD VSS sram_column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q12 Q12 VDD VSS sram_column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q13 Q13 VDD VSS sram_column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q14 Q14 VDD VSS sram_column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE D_Q15 Q15 VDD VSS sram_column
* wordline wires, decoder to the first column, 10 um each
cwl0 WL0 VSS 1.5f
cwl1 WL1 VSS 1.5f
cwl2 WL2 VSS 1.5f
cwl3 WL3 VSS 1.5f
cwl4 WL4 VSS 1.5f
cwl5 WL5 VSS 1.5f
cwl6 WL6 VSS 1.5f
cwl7 WL7 VSS 1.5f
cwl8 WL8 VSS 1.5f
cwl9 WL9 VSS 1.5f
cwl10 WL10 VSS 1.5f
cwl11 WL11 VSS 1.5f
cwl12 WL12 VSS 1.5f
cwl13 WL13 VSS 1.5f
cwl14 WL14 VSS 1.5f
cwl15 WL15 VSS 1.5f
* control wires, timing block to the first column, 20 um each (WLEN: to the predecoder, 60 um)
cpre PRE_B VSS 3f
cwde WDE VSS 3f
ckick KICK VSS 3f
csae SAE VSS 3f
cwlen WLEN VSS 9f
* register output wires
cdq0 D_Q0 VSS 10.5f
cdq1 D_Q1 VSS 10.5f
cdq2 D_Q2 VSS 10.5f
cdq3 D_Q3 VSS 10.5f
cdq4 D_Q4 VSS 10.5f
cdq5 D_Q5 VSS 10.5f
cdq6 D_Q6 VSS 10.5f
cdq7 D_Q7 VSS 10.5f
cdq8 D_Q8 VSS 10.5f
cdq9 D_Q9 VSS 10.5f
cdq10 D_Q10 VSS 10.5f
cdq11 D_Q11 VSS 10.5f
cdq12 D_Q12 VSS 10.5f
cdq13 D_Q13 VSS 10.5f
cdq14 D_Q14 VSS 10.5f
cdq15 D_Q15 VSS 10.5f
caq0 A_Q0 VSS 4.5f
caq1 A_Q1 VSS 4.5f
caq2 A_Q2 VSS 4.5f
caq3 A_Q3 VSS 4.5f
.ends sram16x16
