EPARK PARK VSS VCTRL VSS 1
IDISTURB VDD IBIAS dc 0 pulse(0 25n 50n 50p 50p 899.95n 1u)
