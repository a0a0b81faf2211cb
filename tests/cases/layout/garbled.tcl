# Test input: 'bandpass' is an odd-length list, so not a dict.
set bandpass {cell duiren_bandpass ports}
