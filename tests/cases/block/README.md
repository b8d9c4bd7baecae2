# Block test cases (written here)

- `sta_corner.rpt.in`: one corner's STA report in the form that block/sta.tcl writes (its
  path rows taken from a run of a kit-cell-only version of the spine block, with
  dfpt_tspc_1 written in for the sampler), with @CORNER@, @LIB@, @RULES@, @SETUP@,
  @HOLD@ and @SETUP_WORD@/@HOLD_WORD@ for tests/t/50_block_sta.sh to fill in. The setup
  slack is the least of its paths only when @SETUP@ is below 1.124 (the recovery path).
- `drc_item.xml`: one DRC marker (an M2.b edge pair) in the form of the kit run_drc.py
  marker database; tests/t/50_block_drc.sh puts it into a copy of the block's database.
- `lvs_mismatch.txt`: lines kept from the log of the kit run_lvs.py on a kit-cell-only
  version of the block whose CDL had the D nets of two kit flops swapped (a run here on
  2026-12-17): its header, option and comparison lines and its summary, time stamps kept,
  paths shortened to build/...; the other lines left out.
- `lib.sh`: `judge`, the verdict check that the DRC, LVS, Liberty-read and STA block tests share;
  a planted failing case needs a pattern that matches a failure line of the verdict (the
  line that names the planted figure).
