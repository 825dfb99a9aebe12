* ==============================================================================
* pindrv.inc           bench driver of a macro input pin
* ==============================================================================
* A PWL source feeds IN through 100 ohm; two inverters on the bench's own
* supply give the pin real edges and a real output impedance.
* The gate node and the pin each carry 20 fF. Bare, the gate node held a
* 0.3 ps pole that stalled the integrator, and the pin a pole of a few ps
* that trapezoidal integration rang on at the macro runs' 0.1 ns step (CEN
* alternating +-0.2 mV from step to step, the output NMOS's internal gate
* likewise) until a run stopped on a too small timestep. CW is the wiring
* of the route to the pin. 20 fF on the inner node M as well stopped an
* erase run at ff_hot on the clock driver's gate node under gear and
* trapezoidal integration alike (design notes, section 24).
* Whole-macro runs that start with uic start each pin, G and M at the levels
* of the source (benches/macro_pins.py, pin_ic).
.subckt pindrv IN OUT VDRV VSS
rin IN G 100
cg G VSS 20f
xp1 M G VDRV VDRV sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xn1 M G VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xp2 OUT M VDRV VDRV sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xn2 OUT M VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
cw OUT VSS 20f
.ends pindrv
