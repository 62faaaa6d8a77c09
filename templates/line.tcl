drc off
snap internal
cellname rename (UNNAMED) {{cell}}
box values 0 0 {{length}} {{width}}
paint {{layer}}
box values 0 0 {{width}} {{width}}
label drv
port make
extract path {{run}}
extract style {{style}}
extract all
quit -noprompt
