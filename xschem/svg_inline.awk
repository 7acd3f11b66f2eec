# Writes xschem's layer classes as inline styles, because ImageMagick's SVG reader gives up after
# about 600 class references ("vector graphics nested too deeply").

/^\.l[0-9]+\{/ {
    name = substr($0, 2, index($0, "{") - 2)
    style[name] = ""
    inside = 1
    next
}
inside && /^\}/ {
    inside = 0
    next
}
inside {
    gsub(/^ +| +$/, "")
    style[name] = style[name] $0
    next
}
{
    none = sub(/ style="fill:none;"/, "")
    while (match($0, /class="l[0-9]+"/)) {
        name = substr($0, RSTART + 7, RLENGTH - 8)
        $0 = substr($0, 1, RSTART - 1) "style=\"" style[name] (none ? "fill:none;" : "") "\"" \
            substr($0, RSTART + RLENGTH)
    }
    sub(/<text /, "<text font-family=\"DejaVu Sans\" ")
    print
}
