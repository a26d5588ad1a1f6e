* ============================================================================
* column_slice.sp  one column's periphery, as the layout stacks it
* ============================================================================

.include design/precharge.sp
.include design/wdriver.sp
.include design/senseamp.sp

.subckt column_slice BL BLB PREB CLAMP WE D SAE Q VDD VNW VSSH VSS
XPC  BL BLB PREB CLAMP VDD VNW VSSH VSS  precharge
XWD  BL BLB D WE VDD VSS                 wdriver
XSA  BL BLB SAE Q VDD VSS                senseamp
.ends column_slice
