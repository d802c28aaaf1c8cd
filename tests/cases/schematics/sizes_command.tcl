namespace eval ::sizes {}

# section mirror
set ::sizes::mirror {
    pair {w 8 l 8}
    sink {w 2 l 6}
    decap {w 4 l 4}
}

# section keeper
set ::sizes::keeper [nokit_sizes w 0.42 l 2]
set ::sizes::divider_length 8
