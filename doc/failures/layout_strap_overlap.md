# Stacked drain and source straps of the output devices

## What failed

In the first drawn output stage the drain strap (metal2) and the source strap (metal4) of each large device covered the whole width of the device and ran together to the channel. Magic found 148 fF from PAD to each up_mid and 71 fF from PAD to each down_mid (extracted, first layout), against about 31 fF for the source-drain coupling of the 40 fingers alone.

## Cause

Two wide straps of different nets over each other, over a length of about 10 um above every device.

## Fix

Each strap covers one half of its device (the drain strap the half nearer the next device on the pad side), so that the PAD straps of the pull-up cascode and of the pull-down cascode lie side by side, and the up_mid and down_mid buses lie below the PAD rail, where no PAD strap crosses them. Magic now finds 67 fF from PAD to up_mid (87 fingers) and 46 fF from PAD to down_mid (40 fingers) a unit. At the fast corner's peak unit current of about 9 mA the narrowest half strap, the pull-down cascode's, carries about 1 mA/um.
