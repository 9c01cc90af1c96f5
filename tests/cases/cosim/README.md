# Co-simulation test inputs

`harness.sp` is the deck of `tests/cosim/clone_path.test`. The test builds a clone of links whose path has capital letters, sets `$ROOT` in the deck to it as sign-off does, and runs the deck in a folder inside it, once with the sequencer's image and once without.
