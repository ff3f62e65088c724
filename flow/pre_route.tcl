# Fillers before the detailed router, so that it routes around them; no decap cells.
filler_placement {sg13g2_fill_1 sg13g2_fill_2}
check_placement
