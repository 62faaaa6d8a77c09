drc off
extract halo {{halo}}
snap internal
load {{cell}}
{{labels}}
extract path {{run}}
extract style {{style}}
extract all
{{resist}}
quit -noprompt
