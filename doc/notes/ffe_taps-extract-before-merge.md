# ffe_taps: signoff extract refused the configuration before the merge

Once `extracted` named the merged netlist, `signoff extract signoff/ffe_taps.toml ffe_taps` stopped on a clean build with "there is no file build/extracted/ffe_taps_merged.spice" and wrote no netlist at all. The merged file is made from that very netlist, so a clean build could never start.

Both configurations now take the path from `[vars]` (`taps_extracted`), and `make extract` runs the extraction with `-D taps_extracted=`. An empty `extracted` means Magic's own netlist, so the extraction runs, and the merge then writes the file that `signoff run` and `signoff sim` read.
