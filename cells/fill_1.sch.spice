* fill_1: ixslice leaf with no devices (hand-written schematic)
* tap connects VPWR-VPB and VGND-VNB in layout through the tap diffusions;
* these are well/substrate contacts, not devices, so the schematic is empty.
.subckt fill_1 VPWR VGND VPB VNB
.ends fill_1
