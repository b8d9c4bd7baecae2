# STA corners of the spine block: each corner pairs the kit Liberty and the DITAP Liberty
# of one row of the DITAP specification, §2, with the OpenRCX rules of the same row.
# Read by block/extract.tcl, block/sta.tcl, block/libread.tcl and
# tests/t/50_block_spec_values.sh (which compares this table with §2).
#   corner  kit Liberty (sg13g2_stdcell)     DITAP Liberty          RC rules (libs.tech/librelane/openrcx)
set ditap_corners {
    tt {sg13g2_stdcell_typ_1p20V_25C   ditap_typ_1p20V_25C   ihp-sg13g2.nom.magic.rules}
    ss {sg13g2_stdcell_slow_1p08V_125C ditap_slow_1p08V_125C ihp-sg13g2.max.magic.rules}
    ff {sg13g2_stdcell_fast_1p32V_m40C ditap_fast_1p32V_m40C ihp-sg13g2.min.magic.rules}
}
