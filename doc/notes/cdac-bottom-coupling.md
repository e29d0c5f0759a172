# Coarse-to-fine coupling in the first array layout

## Symptom

An early draft of the array met its own row, but its coarse bottom plates coupled to the fine ones. `signoff extract signoff/cdac.toml cdac` gave 179 fF between the coarse and the fine nets (61 fF from c16 alone). With that netlist in place of the schematic, the fine_settle bench at tt gave a residue of 0.193 LSB against 0.137 LSB with the schematic array. Both runs used a local copy of `signoff/hingeref_sar.toml` with the layout key for cdac and the vss port added to the cdac instances of the bench.

## Cause

In that draft every plate had a Metal5 extension over the whole routing channel, so that the Metal4 tracks would be shielded from the top strips. Each track then ran under the plates of every other group in its column, and the tracks lay side by side at 0.42 um. A coarse step therefore pushed charge straight into the fine bottom plates, which the fine reference has to absorb.

## Fix

The extension became a short tab, the tracks moved down to Metal2 under a Metal3 sheet on vss, vss guard tracks separate the coarse from the fine tracks, the slot pitch went to 0.7 um and each bus is only as long as its tracks need. The coarse-to-fine coupling is now 7.2 fF. fine_settle with the extracted array gives 0.156 LSB at tt (0.137 with the schematic array) and 0.391 LSB at ss_hot (0.341).

What remains comes from the 191 fF that the fine nets now have to vss and substrate, mostly from the side coupling of the tracks to the guards and to each other. Removing those capacitors from the extracted netlist by hand brought the tt residue to 0.135 LSB, while removing the top plate's 79 fF to ground left it at 0.159 LSB. The schematic figures above are without the 150 fF top-plate wire estimate, which now belongs to the level above, so they differ from the figures in the README.
