# Completeness of the list of misses (written here)

Read by tests/t/00_unmet_complete.sh, which runs `complete.tcl` on the tree and on planted
copies of it.

- `complete.tcl`: `tclsh complete.tcl SPEC TOP [UNMET [MET [SCOPE]]]`. Reads the DITAP
  specification (cells of the §4 table, corners of §2, ids of the §8, §10 and §11 tables),
  the two tables below and UNMET.md, and fails on every item that is neither met nor
  listed. Its header states what "met" means for each kind and which UNMET.md row lists
  which item.
- `scope.txt`: which §4 cells each of §6, §7 and each figure, check and fault applies to
  ("every", a list of cells, a group, or "-" for an item of the library); and the groups
  ("dynamic flop", "DETFF") by which a row of UNMET.md may name several cells. Written by
  reading each row of the specification, Revision 2; the check refuses a scope that leaves
  out a cell the specification's row names, and an id of the specification with no scope row.
- `met.txt`: the claims, one row `ID CELL TEST ...` per item and cell that a passing test
  establishes. A claim stands only if its tests exist, mention the id and are not listed in
  UNMET.md as failing. Add a row when a test lands that establishes an item; delete it when
  the test stops doing so (then UNMET.md needs a row).

What is met, in short: a §4 cell is built when cells/<cell>/ holds <cell>.cdl and
<cell>.tcl; a §5 view of a built cell is met when it is present under views/ (the check looks
for the cell in each committed view, and for views/doc/<cell>.md with a plot file it links);
every other item on a cell is met only by a claim in `met.txt`.
