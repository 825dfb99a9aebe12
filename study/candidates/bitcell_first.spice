** first circuit of the bitcell, kept as the base of the cell study
.subckt bitcell BL BLB WL NWE RAIL VDD VSS
*.PININFO BL:B BLB:B WL:I NWE:B RAIL:B VDD:B VSS:B
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPL Q QB VDD NWE sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=4.0u ng=1 m=1
XNR QB Q RAIL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
