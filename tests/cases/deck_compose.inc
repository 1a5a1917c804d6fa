* copied in, with the root resolved
.param path="$ROOT/build"
