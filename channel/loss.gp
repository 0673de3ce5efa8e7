####################################################################################################
# loss.gp                 channel insertion loss, ladder against RLGC model
####################################################################################################
set terminal pngcairo size 640,400 font ",10"

# datafile, labels and outfile are set by `make channel`
set output outfile
set title "luavel\\_channel: differential insertion loss, 100 ohm differential, connector included"
set xlabel "frequency"
set ylabel "insertion loss (dB)"
set logscale x
set format x "%.0s%cHz"
set xrange [1e7:5e9]
set yrange [0:40]
set grid
set key top left Left reverse
set arrow 1 from 1e9, graph 0 to 1e9, graph 1 nohead dt 3 lc rgb "gray40"
load labels
plot datafile using 1:3 with lines lw 2 lc rgb "black" title "RLGC(f) model (ABCD of the distributed line)", \
     datafile using 1:2 with lines lw 2 dt 2 lc rgb "red" title "ladder channel.spice, ngspice ac", \
     "+" using (1e9):(14) every ::0::0 with points pt 7 ps 1 lc rgb "blue" title "14 dB at 1 GHz (specification)"
