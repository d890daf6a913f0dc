# CPU time of a shell's children

# The second line of `times` holds the children's user and system time, such as 1m2.50s 0m3.25s.
NR == 2 {
    if (NF != 2 || $1 !~ /^[0-9]+m[0-9.]+s$/ || $2 !~ /^[0-9]+m[0-9.]+s$/) {
        print "cannot read the CPU time in '" $0 "'" > "/dev/stderr"
        exit 1
    }
    split($1, user, /[ms]/)
    split($2, kernel, /[ms]/)
    cpu = user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
    printf "%.0f CPU s, %.1f cores\n", cpu, (wall > 0 ? cpu / wall : 0)
    found = 1
}

END {
    if (!found) {
        print "no CPU time read" > "/dev/stderr"
        exit 1
    }
}
