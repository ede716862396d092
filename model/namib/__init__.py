"""namib: the Python model of namib-sense: sequences, behavioural modulator, decoder and trim."""
