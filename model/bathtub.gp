# ==========================================================================================
# bathtub.gp              bathtub of a model_run --bathtub file
# ==========================================================================================
# gnuplot -e "datafile='...'; outfile='...'; label='...'" model/bathtub.gp
set terminal pngcairo size 720,440 font ",10"
set output outfile
set logscale y
set format y "1e%T"
set yrange [1e-16:1]
set xrange [-0.75:0.75]
set xlabel "sampling phase from the pulse peak (UI)"
set ylabel "BER"
set grid
set key bottom right
set title label
set arrow from graph 0, first 1e-12 to graph 1, first 1e-12 nohead dt 2 lc rgb "gray40"
plot datafile using 1:($2 > 0 ? $2 : 1/0) with points pt 7 ps 0.5 lc rgb "black" title "counted", \
     datafile using 1:($3 > 1e-16 && $3 < 0.5 ? $3 : 1/0) with lines lw 2 lc rgb "blue" title "left tail, Q-scale fit", \
     datafile using 1:($4 > 1e-16 && $4 < 0.5 ? $4 : 1/0) with lines lw 2 lc rgb "red" title "right tail, Q-scale fit"
