# logic: the duty case paired a tap 8 rise with the wrong tap 0 rise

Seen on 2026-12-22 in `signoff sim` of the logic bench at tt, with the line's second cut. The case
duty60_1g2 failed with "tap 8 is -48.2 ps from tap 0 on average (-824.0 to +25.3 ps over 16
cycles)".

Cause: the watch window ended between a tap 8 rise and the tap 0 rise it belongs to. The check
paired that tap 8 rise with the nearest tap 0 rise inside the window, a period away: -824 ps at
1.2 GHz. That one pair moved the mean by 51 ps. The other fifteen pairs read about +3 ps.

Fix (cieda.logiccases): only pairs within half a period count. The coarse-lock error that this
case exists to catch, 8d = 2 x duty x T, is 0.2 T off at 60 % duty, so it is still counted. The
case's tolerance is unchanged.
