#!/bin/sh
# Links the input files of an ngspice run into its folder under their own names
# Usage, from a deck's .control block before tran:
#   shell sh $ROOT/scripts/link_inputs.sh FILE ...
#   source inputs_ready.ng

# ngspice lowers the case of every file name in the circuit, so a deck names
# its co-simulation image and vectors without a folder and this links them here.
# inputs_ready.ng is written only once every file is here and not empty. In
# batch mode ngspice stops with a fatal error where it cannot source it, so a
# missing input ends the run at once instead of leaving the sequencer idle.
rm -f inputs_ready.ng
for file in "$@"; do
  name=$(basename "$file")
  [ "$file" = "$name" ] || ln -sfn "$file" "$name"
  if [ ! -s "$name" ]; then
    echo "Error: input file $file is missing or empty"
    exit 1
  fi
done
printf '*ng_script\n* inputs linked by link_inputs.sh\n' > inputs_ready.ng
