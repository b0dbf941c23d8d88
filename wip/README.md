# wip/
Unlanded work kept as patches (apply with `git apply`, then `make views`); see the session note.
- views-all-cells.patch: LEF/Liberty recipes for every row cell and a block with every cell (issue 5), against bc31ed7.
