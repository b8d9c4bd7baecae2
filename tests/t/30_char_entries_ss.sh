#!/usr/bin/env bash
# The entry checks of tests/t/30_char_entries.sh at the ss corner of the DITAP
# specification, §2 (every case of that file, on the ss Liberty file).
# (the build outputs that file reads:)
# reads: build/<cell>/<cell>.pex.spice build/char/pex/tt/<cell>.res build/char/pex/ss/<cell>.res build/char/pex/ff/<cell>.res
ENTRIES_CORNER=ss exec bash "$(dirname "$0")/30_char_entries.sh"
