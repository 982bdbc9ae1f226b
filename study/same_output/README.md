# Same output from two builds

The script compares two build folders of the primitive cells and passes only when every cell of the first folder is drawn, netlisted and abstracted the same way in the second. We use it to show that a change meant to leave the cells alone, such as moving modules between packages, really does.

Each folder must contain gds/, spice/ and lef/ with one file per cell, as written by `python3 -m rinprim build`. Every cell found in any view of BEFORE is compared with AFTER, view by view:

| View | Compared |
| --- | --- |
| gds | top cell name, polygons per (layer, datatype), labels (text, layer, texttype, position) |
| spice | text, line by line |
| lef | text, line by line |

A GDS file carries the time it was written, so the layouts are read with gdstk instead of being compared byte for byte. References are flattened and paths are turned into polygons. Every point is rounded to integer database units of its own library (1 nm for these cells) and each polygon is rotated to start at its smallest point, so the order of the shapes and the starting vertex do not matter. Note that the direction of a polygon is kept, and a polygon whose points run the other way is reported as a difference.

We build the parent commit in its own worktree and the working tree in the usual place, then compare the two:

```sh
git worktree add /tmp/before HEAD~1 && (cd /tmp/before && python3 -m rinprim build tests/cases/*.yaml --out /tmp/before/build)
python3 -m rinprim build tests/cases/*.yaml --out build
python3 -m study.same_output.compare /tmp/before/build build
```

One line is printed for every difference, naming the cell, the view and what differs (the layer and polygon counts or the first polygon that differs, or the first line that differs). A summary line closes the output, for example "compared 37 cells: 37 gds, 37 spice, 37 lef identical". The exit code is 0 only when every view of every cell is identical.

The following count as differences and give exit code 1:

- a view of a BEFORE cell that is missing in either folder
- a GDS file that gdstk cannot read, that gdstk warns about, or that holds no top cell or more than one
- a text file that is not UTF-8

A missing folder, or a BEFORE folder without any cell, stops the script with a message on stderr and exit code 1. Cells found only in AFTER are listed as new and are not compared, and they do not fail the run.

The tests in tests/test_same_output.py write small layouts with gdstk and run without ngspice or Magic:

```sh
python3 -m pytest -q tests/test_same_output.py
```

Result: (to be filled with the run)
