# Read every view named in $::env(TOCSIN_VIEWS), one path per line; print a marker when all are in.
foreach path [split [string trim $::env(TOCSIN_VIEWS)] "\n"] {
  set path [string trim $path]
  if {$path eq ""} { continue }
  switch -glob -- $path {
    *.lib  { read_liberty $path }
    default { error "no reader for $path" }
  }
  puts "tocsin: read $path"
}
puts "tocsin: all views read"
