# circuit part of a deck, for the scripts that build decks from a bench's circuit:
# the lines between the title and the control section, with the bench's own
# $ROOT includes written out, so that the sources can be edited by name
NR == 1 { next }
tolower($1) == ".control" || (tolower($1) == ".include" && $2 ~ /\.control"?$/) { exit }
tolower($1) == ".include" && $2 ~ /^"?\$ROOT\// {
    path = $2
    gsub(/"/, "", path)
    sub(/^\$ROOT/, root, path)
    while ((status = (getline line < path)) > 0)
        print line
    if (status < 0) {
        print "error: cannot read " path > "/dev/stderr"
        exit 1
    }
    close(path)
    next
}
{ print }
