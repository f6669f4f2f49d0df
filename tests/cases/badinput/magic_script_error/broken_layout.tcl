# a generator that draws one box, then calls a command that does not exist
units microns
load integ -silent
box values 0um 0um 1um 1um
paint m1
paint_nothing m2
gds write $env(OUT)
quit -noprompt
