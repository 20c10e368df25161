[nmos]
unit_w = 3.0
unit_l = 4.0
rows = 2
cols = 7
MN0 = 2
MN1 = 8
MN2 = 4

[nmos.cascode]
finger_w = 1.0
l = 0.5
MNC0 = 2
MNC1 = 8
MNC2 = 4

[pmos]
unit_w = 6.0
unit_l = 4.0
rows = 3
cols = 4
MP0 = 4
MP1 = 8

[pmos.cascode]
finger_w = 2.0
l = 0.5
MPC0 = 4
MPC1 = 8

[placement]
seed = 1
swaps = 400

[switch]
nmos_finger_w = 2.0
nmos_l = 0.13
MNS = 32
MNK = 8
pmos_finger_w = 2.0
pmos_l = 0.13
MPS = 32
MPK = 8

[bias.MN3]
w = 1.5
l = 4.0
fingers = 1

[bias.MP3]
w = 3.0
l = 4.0
fingers = 2

[bias.MNQ]
w = 1.0
l = 4.0
fingers = 1

[bias.MPQ]
w = 1.0
l = 26.0
fingers = 1

[bias.MPB]
w = 3.0
l = 4.0
fingers = 2

[bias.MNP]
w = 0.5
l = 20.0
fingers = 1

[bias.MPC]
w = 3.0
l = 4.0
fingers = 2

[bias.MNB]
w = 0.5
l = 24.0
fingers = 1

[decap]
unit = 10.2
VPARK = 6
NCAS = 2
PCAS = 2
IBIAS = 2
PBIAS = 14

[driver]
stages = 3
nmos_w = 4.0
nmos_l = 0.13
pmos_w = 8.0
pmos_l = 0.13

[filter]
unit = 10.2
units = 64
