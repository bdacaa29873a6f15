# Datasheet plots
# Call with -e "tables='build/plots'; out='doc'"

set terminal pngcairo size 720,420 font "sans,10" noenhanced
set grid
set key top right

# 64-point spectrum, extracted core at tt
set output out.'/sfdr_spectrum.png'
set title "Held output spectrum, 64 points, 10 MS/s, input at 31/64 fs, tt, extracted core"
set xlabel "bin"
set ylabel "dBc"
set xrange [0:32]
set yrange [-140:5]
# Draw each bin as a bar up from the bottom of the axis, since impulses start at 0 dBc
plot tables.'/sfdr.spectrum' using 1:(-140):(0):($2+140) with vectors nohead lw 2 title "transistors"

# 4096-point model spectra on both ranges
set output out.'/model_spectra.png'
set title "Model held output spectrum, 4096 points, noise on, tt"
set xrange [0:2048]
set yrange [-160:5]
plot tables.'/model_high.spectrum' using 1:2 with lines title "10 MS/s range", \
     tables.'/model_low.spectrum' using 1:2 with lines title "2.5 MS/s range"

# Hold settling of a full-range step
set output out.'/settle.png'
set title "Differential output, 0.8 V step at 10 MS/s, tt, extracted core"
set xlabel "time (ns)"
set ylabel "V"
set autoscale
set key bottom right
plot tables.'/settle.dat' using 1:($3-$4) with lines lw 2 title "outp - outn", \
     tables.'/settle.dat' using 1:($2/4) with lines title "clk / 4"

# Wake-up from sleep
set output out.'/wake.png'
set terminal pngcairo size 720,560 font "sans,10" noenhanced
set title "Wake-up at 10 MS/s, co-simulated sequencer, tt, extracted core"
set ylabel "V (logic traces offset)"
set key outside right
plot tables.'/wake.dat' using 1:($6+8) with lines title "ready", \
     tables.'/wake.dat' using 1:($5+6) with lines title "precharge", \
     tables.'/wake.dat' using 1:($4+4) with lines title "enable", \
     tables.'/wake.dat' using 1:($3+2) with lines title "sleep", \
     tables.'/wake.dat' using 1:7 with lines lw 2 title "outp", \
     tables.'/wake.dat' using 1:8 with lines lw 2 title "outn"
