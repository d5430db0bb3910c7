# Corner playback

A made-up playback summary for the exclusion tests: no summary table.
