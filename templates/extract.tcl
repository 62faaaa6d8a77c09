drc off
snap internal
load {{cell}}
{{labels}}
extract path {{run}}
extract style {{style}}
extract halo {{halo}}um
puts "oxbow-reduce halo [extract halo]"
extract all
{{resist}}
quit -noprompt
