#!/bin/sh
# Writes doc/img/NAME.png for every xschem/NAME.sch but switch and bias,
# which doc/schematic_png_large.sh draws through librsvg.
set -e
cd "$(dirname "$0")/.."
mkdir -p "$HOME/.xschem" doc/img build/img

for sch in xschem/*.sch; do
	name=$(basename "$sch" .sch)
	case $name in switch|bias) continue ;; esac
	svg=build/img/$name.svg
	xschem -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
		--tcl "set XSCHEM_LIBRARY_PATH $PWD/xschem:\$XSCHEM_LIBRARY_PATH; set dark_colorscheme 0" \
		--svg --plotfile "$PWD/$svg" "$sch"
	test -s "$svg"

	# The cap_cmim and rsil value labels stay unevaluated expressions when
	# sizes carry SI suffixes, so they are dropped from the picture.
	sed -i 's/font-family: Sans-Serif/font-family: DejaVu Sans/; /> *C={/d; />R=expr_eng/d' "$svg"

	# xschem sizes the page with narrower text than DejaVu Sans draws, so the
	# page is enlarged to keep text at the right edge and trimmed afterwards.
	sed -i '1s/ width="[0-9]*" height="[0-9]*"/ width="3000" height="2100"/' "$svg"

	# ImageMagick's own SVG renderer stops after a few hundred class
	# references, so the layer classes are written out as inline styles.
	awk '
	/^\.l[0-9]+\{/ { layer = substr($0, 2, index($0, "{") - 2); style = ""; inside = 1; next }
	inside && /^\}/ { styles[layer] = style; inside = 0; next }
	inside { sub(/^ +/, ""); style = style $0; next }
	{
		if (match($0, /class="l[0-9]+"/)) {
			layer = substr($0, RSTART + 7, RLENGTH - 8)
			rest = substr($0, RSTART + RLENGTH)
			if (sub(/^ style="/, "", rest)) $0 = substr($0, 1, RSTART - 1) "style=\"" styles[layer] rest
			else $0 = substr($0, 1, RSTART - 1) "style=\"" styles[layer] "\"" rest
		}
		print
	}' "$svg" > "$svg.tmp"
	mv "$svg.tmp" "$svg"

	# Density set so that the 0.2 size text, the most frequent, is 15 px high
	size=$(grep -o 'font-size="[0-9.]*"' "$svg" | sort | uniq -c | sort -rn | head -1 | sed 's/.*="\(.*\)"/\1/')
	density=$(awk -v size="$size" 'BEGIN { printf "%d", 96 * 15 / size }')
	convert -font DejaVu-Sans -density "$density" "$svg" -background white -flatten \
		-trim +repage -bordercolor white -border 20 "doc/img/$name.png"
	echo "doc/img/$name.png"
done
