# Detector bench operating point

The detector bench (benches/pfd.sp) failed its operating point with a singular matrix, because the detector's enable and the bias block's enable were both driven on the net en by two sources. The detector's enable now has its own net, pfd_en.
