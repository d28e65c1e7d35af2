* ----------------------------------------------------------------------------
* model_blocks_header.spice  corner header for the stand-in decks
* ----------------------------------------------------------------------------
.temp 27
.param vdd=3.6
.param vdd18=1.8
