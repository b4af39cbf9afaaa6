# Tail in the divider alone

With the injection tail only in the ILFD, the divider free-ran 14% to 20% slow, because the tail degenerates its starving devices. Every oscillator stage now carries the same tail at the injection's mean level, so the two rings differ only in their halved fins.
