# The retry repeated the search that failed

The acquire timer's retry ran the whole search again with no memory of the code that failed. In the logic bench at commit b94d252, the locked band 4 at N = 16 on the tt 125 °C set went flat 0.5% above the target. Lock was lost, the search and its retry both kept band 4 (its mid-rail count is 64 each time), and cal_fail rose 20.74 us after the loss with no relock, although band 3 locks there. After cal_fail the loop also stayed in the retry's band.

We now read the sign of the frequency error from the divided count over the timer and step the retry one code against it, keeping the code when the count shows no error or when the step would pass code 7 or code 0, since an end band may be the only one that reaches (finding 53 of the design review). After cal_fail acquisition goes back to the search's code. The lasting error cases now relock 12.68 us after the loss with band 4 flat 0.5% above 750 MHz (retry in band 5) and 12.78 us after it with band 4 flat 0.5% below 800 MHz (retry in band 3), and the end-band cases keep band 7 and band 0 under a forced timer miss (logic bench at commit 9fe62e7).

The rule steps the way that corrects a steady error, so it cannot relock where only the other neighbour reaches. With band 4 flat 0.5% above 800 MHz at N = 16, as in the first case, the retry steps to band 5, whose top is 782.5 MHz, and cal_fail rises with the loop back in band 4 (a development run of that case alone beside the logic bench's cases, at commit 1f4648a, not kept in the bench). That error moves one band's curve alone, where a real drift moves its neighbours with it.
