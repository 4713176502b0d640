#!/usr/bin/env bash
# Records the ngspice log of a characterisation session of zs_inv_1 at tt, 25 C,
# as tests/cases/char_inv_1_tt_025.txt, and its copy with one table line cut
# short as tests/cases/char_inv_1_garbled.txt. Run from the project root after
# a build: bash tests/cases/record_char_session.sh
set -euo pipefail
zoset=${ZOSET:-build/cmake/zoset}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

"$zoset" --build "$work" --workers 1 --no-cache characterise --corner tt --cells zs_inv_1 --temps 25C > /dev/null
log="$work/run/w00/ngspice.log"
test -s "$log"

recorded=tests/cases/char_inv_1_tt_025.txt
{
  echo "* Recorded by tests/cases/record_char_session.sh from a session of zs_inv_1 at tt, 25 C"
  cat "$log"
} > "$recorded"

# The garbled copy: the state 1 table line at 2.8 V cut after its fourth field name
awk '/^zs kind=iv cell=zs_inv_1 state=1 v=2.8 / && !cut { sub(/ivgnd=.*/, "ivgn"); cut = 1 } { print }' \
  "$recorded" > tests/cases/char_inv_1_garbled.txt
if cmp -s "$recorded" tests/cases/char_inv_1_garbled.txt; then
  echo "record_char_session: no line was cut" >&2
  exit 1
fi
