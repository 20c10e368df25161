XMW1 WEAK_MIRROR VCTRL WEAK_TAIL VSS sg13_lv_nmos w=2u l=1u ng=1
XMW2 PARK PARK WEAK_TAIL VSS sg13_lv_nmos w=2u l=1u ng=1
XMW3 WEAK_MIRROR WEAK_MIRROR VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMW4 PARK WEAK_MIRROR VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMW5 WEAK_TAIL IBIAS VSS VSS sg13_lv_nmos w=6u l=11u ng=2
