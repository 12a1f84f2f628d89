* ------------------------------------------------------------------------------------------------------------
* sram_column.spice: one bit column, the LVS schematic of the drawn column
* ------------------------------------------------------------------------------------------------------------
* No wire-load capacitors: the drawn column's extraction carries them (a capacitor here would fail LVS).
* its blocks, so that the column stands alone
.include sram_cell.spice
.include sram_precharge.spice
.include sram_wdrv.spice
.include sram_sa.spice
.subckt sram_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE KICK SAE DIN Q VDD VSS
xc0  BL BLB WL0  VDD VSS sram_cell
xc1  BL BLB WL1  VDD VSS sram_cell
xc2  BL BLB WL2  VDD VSS sram_cell
xc3  BL BLB WL3  VDD VSS sram_cell
xc4  BL BLB WL4  VDD VSS sram_cell
xc5  BL BLB WL5  VDD VSS sram_cell
xc6  BL BLB WL6  VDD VSS sram_cell
xc7  BL BLB WL7  VDD VSS sram_cell
xc8  BL BLB WL8  VDD VSS sram_cell
xc9  BL BLB WL9  VDD VSS sram_cell
xc10 BL BLB WL10 VDD VSS sram_cell
xc11 BL BLB WL11 VDD VSS sram_cell
xc12 BL BLB WL12 VDD VSS sram_cell
xc13 BL BLB WL13 VDD VSS sram_cell
xc14 BL BLB WL14 VDD VSS sram_cell
xc15 BL BLB WL15 VDD VSS sram_cell
xpre BL BLB PRE_B VDD sram_precharge
xwd  BL BLB DIN WDE KICK VDD VSS sram_wdrv
xsa  BL BLB SAE Q VDD VSS sram_sa
.ends sram_column
