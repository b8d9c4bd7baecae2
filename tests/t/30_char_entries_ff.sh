#!/usr/bin/env bash
# The entry checks of tests/t/30_char_entries.sh at the ff corner of the DITAP
# specification, §2 (every case of that file, on the ff Liberty file).
ENTRIES_CORNER=ff exec bash "$(dirname "$0")/30_char_entries.sh"
