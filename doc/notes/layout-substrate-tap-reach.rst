Substrate taps out of reach of the quad
=======================================

The first drawn core had one substrate ring on VSS around the whole block and no other tap. The kit's KLayout deck passed it, but Magic's full rules reported 29 places where an n-diffusion of the quad or the pair lay more than 15 um from a p-tap (LU.2), because the ring's sides are about 20 um from the centre rows.

Two tap strips, 0.41 um wide, now run beside the dummy islands, 6.6 um either side of the centre line, from the bottom of the pair to the top of the quad. They are strapped on first metal to the dummies' VSS bars, which also run out to the ring, and every device of the pair and the quad lies within 7 um of a tap.
