set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output image
set title plot_title
set grid lc rgb "#d8d8d8"
set key box opaque samplen 2
set border lw 0.8
colours = "#1f4e9c #c0392b #2e8b57 #8e44ad"

# SETTLING
if (figure eq "settle") {
    file_list = split(files, ";")
    label_list = split(labels, ";")
    set xlabel "time from the start of the step (ns)"
    set ylabel "hold node error (mV)"
    set xrange [0:2 * limit_ns]
    set yrange [-5 * band_mv:5 * band_mv]
    set key top right
    set object 1 rectangle from graph 0, first -band_mv to graph 1, first band_mv fc rgb "#e4ecf7" fs solid noborder behind
    set arrow 1 from limit_ns, graph 0 to limit_ns, graph 1 nohead dt 2 lc rgb "#555555"
    set label 1 sprintf("limit %g ns", limit_ns) at limit_ns, graph 0.06 offset 0.5, 0
    plot for [i = 1:|file_list|] file_list[i] using 1:2 with lines lw 1.5 lc rgb word(colours, i) title label_list[i], \
        band_mv with lines dt 3 lc rgb "#555555" title sprintf("±%g mV", band_mv), \
        -band_mv with lines dt 3 lc rgb "#555555" notitle
}

# NEUTRALISER INPUT
if (figure eq "zin") {
    file_list = split(files, ";")
    label_list = split(labels, ";")
    set multiplot layout 2, 1 title plot_title
    unset title
    set logscale xy
    set xrange [1:10000]
    set format x "%g"
    set lmargin 10
    set key top right
    set ylabel "|Z_IN| (kOhm)"
    set format y "%g"
    set arrow 1 from 30, graph 0 to 30, graph 1 nohead dt 2 lc rgb "#555555"
    plot for [i = 1:|file_list|] file_list[i] using 1:2 with lines lw 1.5 lc rgb word(colours, i) title label_list[i]
    set xlabel "frequency (MHz)"
    set ylabel "Q = |Im Z_IN / Re Z_IN|"
    set yrange [0.1:1000]
    set key bottom left
    plot for [i = 1:|file_list|] file_list[i] using 1:3 with lines lw 1.5 lc rgb word(colours, i) notitle, \
        q_limit with lines dt 3 lc rgb "#555555" title sprintf("Q = %g", q_limit)
    unset multiplot
}

# SOURCE TO HOLD
if (figure eq "bw") {
    file_list = split(files, ";")
    label_list = split(labels, ";")
    set logscale x
    set xlabel "frequency (MHz)"
    set ylabel "hold node over source (dB), normalised"
    set yrange [-15:2]
    set key bottom left
    set arrow 1 from limit_mhz, graph 0 to limit_mhz, graph 1 nohead dt 2 lc rgb "#555555"
    set label 1 sprintf("limit %g MHz", limit_mhz) at limit_mhz, graph 0.94 offset 0.5, 0
    plot for [i = 1:|file_list|] file_list[i] using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb word(colours, i) title label_list[i], \
        -3 with lines dt 3 lc rgb "#555555" title "-3 dB"
}

# SPECTRUM
if (figure eq "sfdr") {
    floor = -100
    set xlabel "frequency (MHz)"
    set ylabel "level (dBc)"
    set yrange [floor:5]
    set xrange [0:*]
    set key top center
    plot file using 1:(floor):(0):($2 - floor) with vectors nohead lw 3 lc rgb word(colours, 1) title sprintf("SFDR %.1f dB", sfdr_db), \
        limit_dbc with lines dt 3 lc rgb "#555555" title sprintf("limit %g dBc", limit_dbc)
}
