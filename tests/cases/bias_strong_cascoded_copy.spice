.subckt dac6_bias VDD VSS IREF VCAS VLOW
XMR1A R1 IREF VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=1
XMR1B NREF IREF R1 VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=1
XMR2A R2 IREF VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=1
XMR2B NREF IREF R2 VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=1
XMRC IREF VCAS NREF VSS sg13_lv_nmos w=10u l=2u ng=2 m=1
XMM NPC IREF VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=1
XMMC NP VCAS NPC VSS sg13_lv_nmos w=10u l=2u ng=2 m=1
XMP1 NP NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMP2 VCAS NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMP3 VLOW NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMD VCAS VCAS VSS VSS sg13_lv_nmos w=1.8u l=10u ng=1 m=1
XML VLOW VLOW VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
