commit = "0000000"
verdict = "SIGNOFF OPEN spreadclock"
