# lontar-biquad design failures

Each design failure met on the way is noted here with its cause and fix. Attempts at a missed limit are counted per row of the specification. A row stays pending until it is met, and after three recorded attempts it may be shown out of reach.

## 1 Attempts per missed limit

The table counts the recorded attempts at each row that has been missed at least once.

| row | attempts | best figure | run |
|---|---|---|---|

## 2 Failures

