#!/bin/sh
# Leaf schematics as PNG pictures for the datasheet
set -eu

out=${1:-doc/schematics}
leaves="pmos_pair nmos_switch cg_comparator rearm_sense delay_cell sr_latch gate_driver interlock bias_mirror bandgap vout_limiter"
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$out" "$HOME/.xschem"

# Hide layer 7, the G/D/S/B pin letters: the body wires run through them.
# Grow the instances' box by the free texts, which xschem leaves out of it.
render='
set enable_layer(7) 0
xschem enable_layers

xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set file [open $sch]
foreach line [split [read $file] \n] {
  if {[regexp {^T \{([^\}]*)\} (\S+) (\S+) 0 ([01]) (\S+)} $line -> text x y flip size]} {
    set width [expr {[string length $text] * $size * 32}]
    if {$flip} {
      set x [expr {$x - $width}]
    }
    set x1 [expr {min($x1, $x)}]
    set y1 [expr {min($y1, $y)}]
    set x2 [expr {max($x2, $x + $width)}]
    set y2 [expr {max($y2, $y + $size * 60)}]
  }
}
close $file

set margin 20
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]

# 1400 px wide, 1.5 px a unit at most
set scale [expr {min(1.5, 1400.0 / ($x2 - $x1))}]
xschem print svg $svg [expr {round($scale * ($x2 - $x1))}] [expr {round($scale * ($y2 - $y1))}] $x1 $y1 $x2 $y2
'

for leaf in $leaves; do
  svg=$work/$leaf.svg
  png=$out/$leaf.png
  rm -f "$png"
  xschem -q -x --rcfile "$rcfile" --tcl 'set dark_colorscheme 0' \
    --command "set sch xschem/$leaf.sch; set svg $svg; $render" "xschem/$leaf.sch" > "$work/$leaf.log" 2>&1 || true

  # Drop the kit's resistor and MIM capacitor values: xschem 3.4 prints them as
  # unevaluated formulas across the sheet. The sizes stay.
  # Quantize to 32 colours: the anti-aliased text makes a full-colour PNG four times larger.
  if [ -s "$svg" ]; then
    sed -i -e '/>R=expr_eng(/d' -e '/>C={/d' "$svg"
    rsvg-convert --background-color white "$svg" -o "$work/$leaf.png"
    pngquant --nofs --force --output "$png" 32 "$work/$leaf.png"
  fi
  if [ ! -s "$png" ]; then
    echo "no picture for $leaf" >&2
    cat "$work/$leaf.log" >&2
    exit 1
  fi
  echo "$png"
done
