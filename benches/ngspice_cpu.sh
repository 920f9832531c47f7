#!/bin/sh
# ----------------------------------------------------------------------------
# ngspice_cpu.sh    CPU ticks of the calling ngspice process
# ----------------------------------------------------------------------------
# A deck calls this with `shell` as the last line of its .control section, in
# its run folder. ngspice 45 reports wall time under rusage, so the ticks are
# taken from /proc instead. ngspice substitutes $NAME in control lines, which
# is why every variable stays in this script.
set -eu -f

output=${1:-ngspice_cpu.txt}
proc=${NGSPICE_CPU_PROC:-/proc}
rm -f "$output"

fail() {
  echo "ngspice_cpu: $*" >&2
  exit 1
}

number() {
  case $2 in
    ''|*[!0-9]*) fail "$1 is not a count: '$2'" ;;
  esac
}

# ---- walk up to ngspice ------------------------------------------------------
# system() may put one or more shells between ngspice and this script.
pid=$PPID
found=
for step in 1 2 3 4 5 6 7 8; do
  number pid "$pid"
  [ "$pid" -gt 1 ] || break
  [ -r "$proc/$pid/stat" ] || fail "no $proc/$pid/stat"
  stat=$(cat "$proc/$pid/stat")
  comm=$(cat "$proc/$pid/comm" 2>/dev/null || true)
  if [ "$comm" = ngspice ]; then
    found=$pid
    break
  fi
  # The command name may hold spaces, so fields are counted after its ")"
  rest=${stat##*) }
  set -- $rest
  pid=$2
done
[ -n "$found" ] || fail "no ngspice process above $PPID"

# ---- utime and stime, fields 14 and 15 ---------------------------------------
rest=${stat##*) }
set -- $rest
[ $# -ge 13 ] || fail "$proc/$found/stat has too few fields"
shift 11
utime=$1
stime=$2
ticks=$(getconf CLK_TCK)
number utime "$utime"
number stime "$stime"
number clk_tck "$ticks"

cat > "$output.part" <<EOF
pid = $found
utime_ticks = $utime
stime_ticks = $stime
clk_tck = $ticks
EOF
mv "$output.part" "$output"
