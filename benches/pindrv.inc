* ==============================================================================
* pindrv.inc           bench driver of a macro input pin
* ==============================================================================
* A PWL source feeds IN through 100 ohm; two inverters on the bench's own
* supply give the pin real edges and a real output impedance.
.subckt pindrv IN OUT VDRV VSS
rin IN G 100
* the gate node alone holds a 0.3 ps pole, which stalls the integrator
cg G VSS 20f
xp1 M G VDRV VDRV sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xn1 M G VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xp2 OUT M VDRV VDRV sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xn2 OUT M VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends pindrv
