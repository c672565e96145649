* hand-written case for test_kpex: two inverters in a row
.subckt buf A Y VDD VSS
XMN1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 Y mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMP2 Y mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
.ends
