# Same output from two builds

We use this script to show that a change meant to leave the cells alone, such as moving modules between packages, really does. It compares two build folders, each with gds/, spice/ and lef/ as written by `python3 -m rinprim build`, and passes only when every cell of the first folder has the same three views in the second.

| View | Compared |
| --- | --- |
| gds | Top cell name, polygons per layer and datatype, labels (text, layer, texttype, position) |
| spice | Text, line by line |
| lef | Text, line by line |

A GDS file carries the time it was written, so the layouts are read with gdstk and compared as shapes. References are flattened, every point is rounded to the library's database unit (1 nm here), and each polygon is rotated to start at its smallest point, so neither the order of the shapes nor the starting vertex matters. A polygon whose points run the other way counts as a difference.

A view missing on either side, a GDS file that gdstk cannot read, warns about, or that has no top cell or several, and a text file that is not UTF-8 all count as differences. A missing folder or an empty first folder stops the script with exit code 1. Cells found only in the second folder are listed as new and not compared.

```sh
git worktree add /tmp/before 8b81525
(cd /tmp/before && python3 -m rinprim build tests/cases/*.yaml --out /tmp/before/build)
make cells
python3 -m study.same_output.compare /tmp/before/build build
```

The tests in tests/test_same_output.py write small layouts with gdstk and need neither ngspice nor Magic.

## Result

Commit 8b81525 is the last one before the package split. Against the build of commit 8806530, which holds the split and the mirrors with a finger count per device, the run above printed "compared 37 cells: 37 gds, 37 spice, 37 lef identical; 4 new cells not compared" and exited with 0. The four new cells are the mirrors added to the sweep in the same change.
