#!/usr/bin/env bash
# The entry checks of tests/t/30_char_entries.sh at the ss corner of the DITAP
# specification, §2 (every case of that file, on the ss Liberty file).
ENTRIES_CORNER=ss exec bash "$(dirname "$0")/30_char_entries.sh"
