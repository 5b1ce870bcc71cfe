* a leaf cell's own file: expand must never inline it
LEAF_LINE_MUST_NOT_APPEAR
