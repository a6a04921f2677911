* chunk {{c}}: {{n}} points
{{points}}
* the chunk's analysis time, for agwire.char.bench (tables.ACCOUNT)
rusage all
