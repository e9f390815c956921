# Trim efficiency from a window shorter than a regulation cycle

The trim bench reads each code over a 0.5 us window, chosen to keep 15 samples inside the CI time. In the one tt sample that completed, the verify read gave an efficiency of 99 %, which is not physical: the window held part of a droop with no burst, so the rail gave back stored energy that the supply never paid for. The mean and ripple of that read are usable, but the efficiency row needs a window that spans whole regulation cycles, or the charge-balance method of the no-load bench, before its figure means anything. Until then the row is open.
