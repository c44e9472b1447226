* starting point of slicer_mc_search.sp at each corner, from its nominal operating point, written by bench/slicer_mc.py
