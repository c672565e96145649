* Schematic of mos_sampler: one of each drawn MOS size, every terminal a port
.subckt mos_sampler G1 D1 S1 G2 D2 S2 G3 D3 S3 G4 D4 S4 B4 G5 D5 S5 B5 G6 D6 S6 B6 SUB
XM1 D1 G1 S1 SUB sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 D2 G2 S2 SUB sg13_lv_nmos w=4u l=0.13u ng=4
XM3 D3 G3 S3 SUB sg13_lv_nmos w=10u l=0.5u ng=2
XM4 D4 G4 S4 B4 sg13_lv_pmos w=0.3u l=0.13u ng=1
XM5 D5 G5 S5 B5 sg13_lv_pmos w=4u l=0.13u ng=4
XM6 D6 G6 S6 B6 sg13_lv_pmos w=10u l=0.5u ng=2
.ends
