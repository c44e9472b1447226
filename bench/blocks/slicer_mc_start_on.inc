* starting point of slicer_mc_forward.sp at each corner, from its nominal operating point, written by bench/slicer_mc.py
