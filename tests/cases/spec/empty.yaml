# expect: file
