# Minutes of user + system time from the second line of bash's `times` ("0m1.500s 0m0.200s": the children).
NR == 2 { t = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); t += a[1] * 60 + a[2] } printf "%.1f", t / 60 }
