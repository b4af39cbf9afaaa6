# Pump code steps at ss

At ss the step from code 7 to code 8 was 23% and the top codes ran out of headroom. The lower bits' ratios were raised and the steering switches made slvt, which leaves every step between 14.9% and 18.0% at every corner (sign-off run, blocks bench).
