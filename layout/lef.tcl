# Magic script: writes build/lef/yelta.lef, the macro's abstract, from build/gds/yelta.gds. The top
# cell's labelled pin boxes become the LEF's pins; -hide covers all other metal with obstructions
gds readonly true
gds read build/gds/yelta.gds
load yelta
lef write build/lef/yelta.lef -hide
quit -noprompt
