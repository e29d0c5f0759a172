# Capacitor array layout

`cdac` is one side of the DAC: 64 cap_cmim units of 5 x 5 um on one top plate, drawn in Magic by `layout/cdac.tcl` (`make layout` writes `build/layout/cdac.mag` and `cdac.gds`). Each unit comes from the kit's generator `sg13g2::cap_cmim_draw` with `guard 0`, plus a Metal5 tab on the west side of its plate. The picture is `doc/cdac_layout.png`, made by `klayout -zz -r layout/cdac_png.py` with `KLAYOUT_PATH` set to the kit's KLayout folder.

![cdac layout](../cdac_layout.png)

## Placement

The units sit on a 10 x 10 grid at 13.4 um by 8.2 um. The outer ring holds 36 dummies. Inside it, the coarse groups c16, c8 and c4 take the 28 border places of the 8 x 8 core, and the inner 6 x 6 holds all 32 fine units, c1, c2 and ct. Every group of two or more units is placed point-symmetrically about the centre, and the four single units (c1, ct, f1, ft) form the centre 2 x 2.

```
row 8   c16 c8  c16 c16 c4  c16 c8  c16
row 7   c8  f16 f16 f16 f8  f16 f16 c8
row 6   c16 f16 f8  f2  f8  c2  f16 c16
row 5   c16 f8  f4  ct  f1  f4  f16 c4
row 4   c4  f16 f4  c1  ft  f4  f8  c16
row 3   c16 f16 c2  f8  f2  f8  f16 c16
row 2   c8  f16 f16 f8  f16 f16 f16 c8
row 1   c16 c8  c16 c4  c16 c16 c8  c16
```

The array ratio compares the 32 fine units with c1, so those 33 units must be alike in everything that couples to the top plate. Putting them all in the inner 6 x 6 gives each of them four active neighbours and the same top strip running through it. The border units differ: the outer columns have a dummy column beside them instead of another top strip, and in the end rows the strip stops 1 um past the plate. In the extraction the border groups average 0.745 to 0.749 fF of wiring to the top plate per unit, against 0.7592 fF for every group of inner units, fine and coarse alike. That moves the weights of c16, c8 and c4 by about 0.04%, or 0.2 LSB of DNL at most.

## Top plate

Each of the eight active columns has a TopMetal1 strip as wide as the units' MIM contacts, running the whole column and 1 um past the end rows. A TopVia2 at the north end takes each strip up to TopMetal2 and a TopMetal2 bus north of the array, which carries the `top` label. The strips cover only the columns. Nothing of the bottom-plate wiring runs under a strip, so no group gains coupling to the top plate.

## Bottom plates

Each unit's tab reaches west into the channel beside its column. A stack of Via4, a Metal4 pad, Via3 and Via2 drops the tab onto its net's Metal2 track, which runs south under the dummy row to the net's Metal3 bus. One track serves all units of a net in one column.

A Metal3 sheet on vss covers each channel between the tabs and the tracks, with a hole at every via stack. It keeps the tracks from coupling to the plates of other groups that they pass under and to the top strips. In each channel the coarse tracks come first, then a vss guard track, then the fine tracks, with guards at both ends as well. The guards keep coarse tracks away from fine ones and give every track a neighbour on both sides, which is what made the inner units equal in the extraction. A vss bus also separates the coarse from the fine buses.

## Dummies and vss

A dummy is a full unit with its tab. All dummy plates are joined on Metal5 and all their top patches on TopMetal1, and one TopVia1 west of the south-west corner joins the two rings. Every dummy is therefore shorted (LVS drops it), and the ring, the Metal3 sheets and the guards all sit on the port `vss`. The dummies could not be tied to an existing port. In an extraction of the plates alone, a unit in an end row couples 0.22 fF to the ring and a corner unit 0.34 fF, 0.6 to 0.9% of a unit, so a ring on `top` or on any bottom net would move the weights of the border groups by that much.

## Ports

| Port | Layer | Function |
|---|---|---|
| top | TopMetal2 | top plate |
| c16, c8, c4, c2, c1, ct | Metal3 | coarse bottom plates |
| f16, f8, f4, f2, f1, ft | Metal3 | fine bottom plates |
| vss | Metal5 | dummies, shields and guards; tie it to ground |

The order is the schematic's, with `vss` last.

## Results

`signoff run signoff/cdac.toml` takes about 10 s: DRC is clean in both of the kit's KLayout decks and LVS matches. The `array` bench holds the top plate at 0.6 V, steps c1 and then all six fine groups from vrefn to vrefp, and integrates the top plate's current.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| array.ratio_error_pct, extracted (%) | 1.4e-5 | 3.3e-5 | 2.2e-6 |
| array.ratio_error_pct, schematic (%) | 0 | -7.4e-6 | -1.4e-5 |
| c1 charge, extracted (fC) | 31.247 | 34.239 | 28.253 |
| fine array charge, extracted (fC) | 999.91 | 1095.7 | 904.11 |

The extracted netlist (`signoff extract signoff/cdac.toml cdac`) has 876 fF of wiring. The top plate has 79 fF to vss and substrate, the fine nets together have 191 fF to vss and substrate, and all coarse nets together couple 7.2 fF to the fine nets.

The bench was checked by hand at tt on the schematic netlist with one unit changed. With c1 drawn 5.1 um wide, the kit's area and perimeter coefficients (1.5 fF/um2, 40 aF/um) give 39.058 fF against 38.3 fF and an error of -1.9407036%, and the bench printed -1.940703569%. With 1 fF added from f1 to the top plate, the expected 0.0815927% was printed as 0.081592689%.

Note that the signoff command refuses the locked array_ratio row as it stands, because the deck never uses `{vdd}`, which the row's corners set. The array has no supply, and the command asks for that to be said in the row's `reason`, which only the locked file can carry. With that key added in a copy of the limits, the same run ends SIGNOFF PASS, and the planted fault (`tests/faults/cdac_f1_on_c1.patch`) is caught by LVS.
