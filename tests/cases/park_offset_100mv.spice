EPARK PARK PARK_OFFSET VCTRL VSS 1
VPARK PARK_OFFSET VSS 100m
