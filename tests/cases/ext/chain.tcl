load chain
snap internal
extract path /tmp/oxbow-ext-chain
extract style ngspice()
extract all
quit -noprompt
