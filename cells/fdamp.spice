.subckt fdamp inp inn outp outn cmb cmb_b vdda vss vbp units=1
xcore inp inn outp outn cma cmb cmb_b vdda vss vbp fdamp_core units={units}

* estimated wire, only where the amplifier is not drawn
cwa cma vss {2f*units}
cwb cmb vss {2f*units}
.ends
