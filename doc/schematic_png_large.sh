#!/bin/sh
# Writes doc/img/switch.png and doc/img/bias.png, the datasheet pictures of the two schematics.
set -e
cd "$(dirname "$0")/.."
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p doc/img "$HOME/.xschem"

# CELL AND PICTURE WIDTH IN PIXELS
for entry in switch:5000 bias:2400; do
    cell=${entry%%:*}
    width=${entry#*:}
    xschem -q -x --rcfile "$rcfile" \
        --tcl "set dark_colorscheme 0; set XSCHEM_LIBRARY_PATH $PWD/xschem:\$XSCHEM_LIBRARY_PATH" \
        --svg --plotfile "$work/$cell.svg" "xschem/$cell.sch"
    test -s "$work/$cell.svg" || { echo "xschem wrote no picture of $cell"; exit 1; }

    # ImageMagick's own SVG reader stops on the switch sheet ("vector graphics
    # nested too deeply"), so librsvg draws the picture and convert trims it.
    rsvg-convert -w "$width" -b white "$work/$cell.svg" -o "$work/$cell.png"
    convert "$work/$cell.png" -trim -bordercolor white -border 30 +repage "doc/img/$cell.png"
done
