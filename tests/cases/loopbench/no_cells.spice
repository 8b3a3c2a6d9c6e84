* no cells, for fixtures built of ideal elements only
