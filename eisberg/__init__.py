"""eisberg-tiles: layout primitives and array compiler for a body-biased 6T SRAM on SKY130."""
