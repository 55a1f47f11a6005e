{ unclosed
