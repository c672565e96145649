* hand-written case for test_kpex: two buffers in a row driving a MIM unit, as xschem writes a hierarchy
.subckt pair A Z TOP VDD VSS
*.PININFO A:I Z:O TOP:B VDD:B VSS:B
x1 A Y1 VDD VSS buf
x2 Y1 Z VDD VSS buf
XC1 TOP Z cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1
.ends

.subckt buf A Y VDD VSS
XMN1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 Y mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMP2 Y mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
.ends
