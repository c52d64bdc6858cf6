# Abstract view for placing the core: pins on their metal, everything else an obstruction
load pa_core
lef write pa_core.lef -hide
quit -noprompt
