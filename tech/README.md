# tech/: the Itera-Guard SG13G2 template

`template.yaml` fixes the template in numbers before anything is drawn; the generators
(`src/itera_guard/layout`), the LEF writer, the flow (`flow/`) and the tests read it and nothing
else. `lclayout_sg13g2.py` is our lclayout technology file (device placement and in-cell routing);
its numbers are the kit's rules below, its frame numbers come from `template.yaml`.

| number | value (um) | kit rule behind it |
|---|---|---|
| row height | 4.20 = 10 x 0.42 | above the kit's 3.78; on the 0.42 horizontal (Metal1/Metal3) pitch |
| site `IgCoreSite` width | 0.48 | Metal2 (vertical) pitch of the kit's tech LEF |
| tracks | horizontal 0.42 offset 0.21; vertical 0.48 offset 0.24 | kit tech LEF pitches, offsets put tracks between rails / on site centres |
| Metal1 rails | 0.44 wide, centred on y = 0 (VSS) and y = 4.20 (VDD) | M1.a 0.16 min; 0.44 carries the row current and holds the ring contacts with M1.c 0 |
| ring Activ (ptap at VSS, ntap at VDD) | 0.30 high, centred on the rails, full cell width | Cnt.a 0.16 + 2 x Cnt.c 0.07 |
| ring contacts | 0.16 at x = 0.24 + 0.48 k | Cnt.a; Cnt.b 0.18 across abutted cells (pitch 0.48); LU.c/LU.d 6 um (every cell ties itself) |
| pSD over ptap ring | -0.18 .. 0.18, 0.03 beyond both edges | pSD.c1 0.03 (enclosure of P+ Activ in PWell), Cnt.g2 0.09 |
| NMOS Activ bottom | 0.48 | pSD.j 0.30 from the ptap pSD band to an NFET gate |
| NWell edge | 2.00 (to 4.59; 0.24 beyond both edges) | NW.c 0.31 / NW.d 0.31 to the devices; NW.e 0.24 around the ntap ring (also at a row end) |
| pSD over PMOS | 2.00 .. 4.02, 0.03 beyond both edges | pSD.i 0.30 around PFET gates; pSD.d1 0.03 to the ntap ring (N+ in NWell) |
| PMOS Activ top | 3.72 | pSD.i 0.30 below the pSD edge |
| poly pitch (lclayout unit) | 0.72 | Gat.a 0.13 + 2 x Cnt.f 0.11 + Cnt.a 0.16 + Cnt.c, rounded to 1.5 sites |
| signal Metal1 from vertical edges | 0.09 | half of M1.b 0.18, so abutted cells keep M1.b |
| Via1 landing | 0.21 x 0.29 | V1.a 0.19, V1.c 0.01, V1.c1 0.05 end of line |
| pin access | >= 2 Via1 positions on Metal2 tracks per signal pin | V1.b 0.22 between them |
| TAP | one site (0.48); ring contacts + a second ptap contact on a full-width tie (Activ to 0.50, pSD to 0.53) | pSD.k 0.25 um2 for the cell's own pSD; Act.b 0.21 and pSD.d 0.18 to a neighbour's NMOS; abutted TAPs merge |
| tap distance | 20 | LU.a / LU.b 20 um (every cell also ties itself, so LU.c/LU.d hold anywhere) |

Guard rings and ties: every logic cell carries its ptap ring (along VSS) and ntap ring (along VDD),
continuous across both vertical edges so abutted cells form one ring diffusion along the row, and
contacted at every site, so each cell is LVS-complete on its own and LU.c/LU.d (6 um from a contact)
hold whatever the neighbours. TAP cells supply the row's dedicated ties at the tap distance and fill
every gap (the flow's FILL_CELLS), so NWell, pSD and the rings never break along a row.

## Double-height level-shifter template (`level_shifter`, drawn by src/itera_guard/layout/ls.py)

| number | value | why |
|---|---|---|
| height | 8.40 (two rows; the top row is the bottom row mirrored about y = 4.20) | |
| rails | VSS at y = 0 and y = 8.40 (both outer), VddH at y = 4.20 | ground on both outer rails; the rows' shared middle rail is the 1.2 V domain |
| VddL | Metal3 strap 0.84 wide centred at y = 1.26 (0.84 .. 1.68), never on a rail | right over the VddL PMOS source columns: Via1 + Via2, no Metal2 run; blocks Metal3 tracks 0.63 .. 1.89 for other nets |
| VddL NWell | y 0.39 .. 2.01 | NW.f 0.24 above the ptap ring Activ (0.15); NW.b1 1.80 below the VddH ring NWell (3.81) |
| VddL NWell to any VddH NWell | >= 1.80 | NW.b1 (PWell between NWells of different nets) |
| VddL NWell to the left/right cell edge | >= 2.04 | NW.b1 1.80 + the 0.24 a neighbour's NWell reaches past the shared edge |
| bands (Activ y) | B_N 0.48 .. 1.67, B_P 2.31 .. 3.72, L_P 0.70 .. 1.67, L_N 2.32 .. 3.50, T_P 4.68 .. 6.09, T_N 6.73 .. 7.92 | pSD.j/pSD.i/NW.c/NW.d as the row cells; Cnt.e 0.14 to a channel contact |
| gate-contact channels | y = 1.89 and 6.51 (Metal1/Metal3 tracks 4 and 15) | a narrower device puts its contact on the first track 0.22 clear of its own Activ |
| device grid | every contact column on a Metal2 track (0.24 + 0.48 k); a gate of length L takes the least even number m of tracks with 0.48 m - 0.44 >= L | Cnt.f 0.11 + half a contact each side, Gat.d 0.07 to a taller neighbouring diffusion |
| routing | Metal2 0.21 wide on the Metal2 tracks, Metal3 0.20 on the Metal3 tracks; two nets on one track >= 0.50 apart (node to node) | M2.b/M3.b 0.21 + two 0.145 end caps (V1.c1/V2.c1/M2.c1/M3.c1); M2.d/M3.d by lengthening |
