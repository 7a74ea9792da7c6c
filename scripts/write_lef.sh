#!/usr/bin/env bash
# ============================================================================
# write_lef.sh : LEF view of a drawn block, written by Magic from its GDS
# ============================================================================
# usage: scripts/write_lef.sh CELL OUT.lef
# Every port of the block's schematic (its .subckt line in spice/CELL.spice)
# becomes a pin at its label; a label that is no port stays out of the LEF.
set -euo pipefail
cell="$1"
out="$2"
gds="build/gds/$cell.gds"
schematic="spice/$cell.spice"
[ -f "$gds" ] || { echo "write_lef: no $gds" >&2; exit 1; }
ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell {
          for (i = 3; i <= NF; i++) printf "%s ", $i; found = 1 }
        found && /^\+/ { for (i = 2; i <= NF; i++) printf "%s ", $i; next }
        found && !/^\+/ && tolower($1) != ".subckt" { exit }' "$schematic")
[ -n "$ports" ] || { echo "write_lef: no .subckt $cell in $schematic" >&2; exit 1; }
work="build/lef/$cell.work"
rm -rf "$work"
mkdir -p "$work"
{
  echo "gds readonly true"
  echo "gds read $(realpath "$gds")"
  echo "load $cell"
  for port in $ports; do
    echo "if {[catch {goto $port}]} { puts stderr \"write_lef: no label $port\"; exit 1 }"
    echo "port make"
    case "$port" in
      vdd|vdd_*) echo "port use power"; echo "port class inout" ;;
      vss)       echo "port use ground"; echo "port class inout" ;;
    esac
  done
  echo "lef write $(realpath -m "$out") -hide"
  echo "quit -noprompt"
} > "$work/lef.tcl"
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" lef.tcl) \
  > "$work/magic.log" 2>&1 || { cat "$work/magic.log"; exit 1; }
grep -q "^MACRO $cell" "$out" || { cat "$work/magic.log"; echo "write_lef: $out holds no MACRO $cell" >&2; exit 1; }
for port in $ports; do
  grep -q "^  PIN $port\$" "$out" || { echo "write_lef: $out has no pin $port" >&2; exit 1; }
done
echo "$out: $(grep -c '^  PIN ' "$out") pins, $(grep -m1 '^  SIZE' "$out" | sed 's/^ *//')"
