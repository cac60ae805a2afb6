# ffe_taps_load: cells reloaded from an earlier run

`load NAME -force` reads NAME.mag from the working folder when one is there. On a second run the new geometry was added on top of the old. After the MIM pitch was changed, the old MIMs were still in the cell, and extraction found 3944 um2 of capacitor where the schematic has 3600 um2. The DRC markers also stayed where the old plates had been.

Every cell that `draw_load` builds is now emptied right after it is loaded (select the whole cell and delete), so a run gives the same GDS whether or not the folder holds old `.mag` files. We checked this by running the script twice in the same folder and once in an empty one.
