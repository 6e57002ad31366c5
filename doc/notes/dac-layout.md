# DAC array layout

`layout/dac_array.py` draws one side of the array with klayout.db into
`build/gds/dac_array.gds` (`make layout`) and holds the drawing to the limits in
`layout/dac_rules.toml`, failing when one is broken. The MSB block (4 x 8
sites, top_m) and the LSB block (its mirror, top_l) sit on either side of a
column of grounded dummies, inside one ring of dummies. The bridge takes the
ring site above that column, with a further dummy above it. Every bit is placed
point-symmetric about its block centre (bit 5 and bit 0 pair with a spare
dummy). Each unit has a 0.4 um met4 strap across its whole site and four via3
cuts on its capm, so every unit of a side sees the same wiring above it. Bottom
plates reach met2 tracks under the grounded met3 grid through a via2 in a tab on
the plate, and the tracks are gathered on met1 under the grid frame below the
array, where the bottom-net ports are.

| Figure | Value | Run |
|---|---|---|
| Size | 118.4 x 78.3 um, pitch 10.765 x 6.53 um | `python3 layout/dac_array.py` |
| DRC (KLayout and Magic), LVS | clean, match | `signoff run signoff/dac_array.toml` |
| C_TS,l (top_l to AVSS and substrate) | 17.5 fF | extracted |
| C_TT (top_m to top_l wiring) | 1.44 fF, of which about 0.85 fF is the strap that every unit has | extracted |
| Largest DNL | 0.017, 0.014, 0.019 LSB at tt, ss_1v62_m40, ff_1v98_125 | extracted, `signoff run` |
| Step into every multiple of 32 | 0.981 to 0.996 LSB over the three corners | extracted, `signoff run` |

## Dummy top plates left floating

In the first cut the ten dummies under a top_m or top_l strap took their via3
pad beside the strap, but the grounded stub from the pad started 0.24 um below
it. LVS found ten capacitors with an open top plate. The stub now starts at the
pad's centre.

## Magic's substrate capacitance of met4

With horizontal grid lines between rows, C_TS,l came out at 25.8 fF, 14.4 fF of
it to the substrate. Magic gives met4 most of its perimeter capacitance to the
substrate even over a met3 plate (a 0.4 x 1.6 um pad over a plate reads
0.11 fF), and the straps crossed 3.1 um of gap a row. The grid now has column
lines only, the rows sit 1.25 um apart, and C_TS,l is 17.5 fF.

## Bridge trimmed by its MIM

Sizing the bridge by its MIM length (5 x 5.04 um) centred the split step at tt
(0.985 to 0.997 LSB) but moved it to 0.961 to 0.971 at ss_1v62_m40 and 1.017 to
1.030 at ff_1v98_125, because the MIM moves by 11.5% with the kit's capacitor
corner while the extracted wiring does not. The bridge is now a unit MIM with a
top_l met4 trim of 1.06 x 4 um over its plate, which puts the needed C_TS,l/31
into wiring. The step now stays within 0.981 to 0.996 LSB at all three corners.

## MiM spacing at the bridge tab

The top_m via3 sits on a tab above the bridge plate, and the tab came within
1.03 um of the capm of the dummy above, under Magic's 1.34 um (capm.11). That
dummy is lifted by the tab's height.

## Run limits read at the nearest listed gap

A top_m strap faces the plates of the next column at 7.6 to 7.9 um, and edge
columns have one such neighbour where inner ones have two. Charged at the
4 um entry of the run table, this read as 11.9 um against a 6.78 um limit,
though Magic finds 0.027 fF in all beyond the common-centroid share. The check
now charges each run at the coupling per um of its own gap, linear between the
listed gaps, against the same budget (run times coupling per um). It reads
9.8 aF against 24.7 aF.

## top_l bus below the least gap

The top_l bus between the top LSB row and the ring was centred in the 1.25 um
row gap, 0.41 um from the unit plates, which is closer than any gap the rules
list. It now keeps the least listed gap (0.5 um) from the units and runs 0.3 um
from the ring dummies.

## Last top_m strap facing the bridge

The last top_m strap and the bridge's top_l strap face each other 10.36 um apart
over 5 um. That is beyond Magic's 8 um halo, but above what a tighter C_TT bound
allows by the rules' sidewall figure. A grounded strap on the column line
between them now stops just below the top_m bus, and the unshielded top_m to
top_l figure is 24.1 aF.
